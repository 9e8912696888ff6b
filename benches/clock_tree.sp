levcal4 clock tree skew, latch edge and rank 1 hold margin
.include $ROOT/circuits/clock_tree.spice
.include $ROOT/circuits/encoder.spice

Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.05

* 500 MHz sample clock, rising edges at 1 ns + 2n ns
Vclk clk_src 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rclk clk_src clk 25

* latch inputs flip sign every cycle, 100 mV differential, so each decision toggles
Vinp inp_src 0 PULSE({vdd-0.35} {vdd-0.45} 2n 50p 50p 1.95n 4n)
Rinp inp_src inp 500
Vinn inn_src 0 PULSE({vdd-0.45} {vdd-0.35} 2n 50p 50p 1.95n 4n)
Rinn inn_src inn 500

Xtree clk ckl1 ckl2 ckl3 ckl4 ckl5 ckl6 ckl7 ckl8 ckl9 ckl10 ckl11 ckl12 ckl13 ckl14 ckl15 cke vdd 0 clock_tree
Xlatch1 ckl1 inp inn lp1 ln1 vdd 0 strongarm
Xhold1 lp1 ln1 q1 qb1 vdd 0 sr_latch
Xlatch2 ckl2 inp inn lp2 ln2 vdd 0 strongarm
Xhold2 lp2 ln2 q2 qb2 vdd 0 sr_latch
Xlatch3 ckl3 inp inn lp3 ln3 vdd 0 strongarm
Xhold3 lp3 ln3 q3 qb3 vdd 0 sr_latch
Xlatch4 ckl4 inp inn lp4 ln4 vdd 0 strongarm
Xhold4 lp4 ln4 q4 qb4 vdd 0 sr_latch
Xlatch5 ckl5 inp inn lp5 ln5 vdd 0 strongarm
Xhold5 lp5 ln5 q5 qb5 vdd 0 sr_latch
Xlatch6 ckl6 inp inn lp6 ln6 vdd 0 strongarm
Xhold6 lp6 ln6 q6 qb6 vdd 0 sr_latch
Xlatch7 ckl7 inp inn lp7 ln7 vdd 0 strongarm
Xhold7 lp7 ln7 q7 qb7 vdd 0 sr_latch
Xlatch8 ckl8 inp inn lp8 ln8 vdd 0 strongarm
Xhold8 lp8 ln8 q8 qb8 vdd 0 sr_latch
Xlatch9 ckl9 inp inn lp9 ln9 vdd 0 strongarm
Xhold9 lp9 ln9 q9 qb9 vdd 0 sr_latch
Xlatch10 ckl10 inp inn lp10 ln10 vdd 0 strongarm
Xhold10 lp10 ln10 q10 qb10 vdd 0 sr_latch
Xlatch11 ckl11 inp inn lp11 ln11 vdd 0 strongarm
Xhold11 lp11 ln11 q11 qb11 vdd 0 sr_latch
Xlatch12 ckl12 inp inn lp12 ln12 vdd 0 strongarm
Xhold12 lp12 ln12 q12 qb12 vdd 0 sr_latch
Xlatch13 ckl13 inp inn lp13 ln13 vdd 0 strongarm
Xhold13 lp13 ln13 q13 qb13 vdd 0 sr_latch
Xlatch14 ckl14 inp inn lp14 ln14 vdd 0 strongarm
Xhold14 lp14 ln14 q14 qb14 vdd 0 sr_latch
Xlatch15 ckl15 inp inn lp15 ln15 vdd 0 strongarm
Xhold15 lp15 ln15 q15 qb15 vdd 0 sr_latch
Xenc cke q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 d0 d1 d2 d3 clkdiv vdd 0 encoder

* output pin loads
Ctherm0 therm0 0 10f
Ctherm1 therm1 0 10f
Ctherm2 therm2 0 10f
Ctherm3 therm3 0 10f
Ctherm4 therm4 0 10f
Ctherm5 therm5 0 10f
Ctherm6 therm6 0 10f
Ctherm7 therm7 0 10f
Ctherm8 therm8 0 10f
Ctherm9 therm9 0 10f
Ctherm10 therm10 0 10f
Ctherm11 therm11 0 10f
Ctherm12 therm12 0 10f
Ctherm13 therm13 0 10f
Ctherm14 therm14 0 10f
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cclkdiv clkdiv 0 10f

.csparam half_vdd={vdd/2}
.csparam low_vdd={0.2*vdd}
.csparam high_vdd={0.8*vdd}

.options klu

.control
set num_threads=1
save v(cke) v(q1) v(q8) v(q15) v(ckl1) v(ckl2) v(ckl3) v(ckl4) v(ckl5) v(ckl6) v(ckl7) v(ckl8) v(ckl9) v(ckl10) v(ckl11) v(ckl12) v(ckl13) v(ckl14) v(ckl15)
tran 5p 4.5n

* second edge, at 3 ns
meas tran t_cke when v(cke)=half_vdd rise=2
meas tran t_ckl1 when v(ckl1)=half_vdd rise=2
meas tran t_ckl2 when v(ckl2)=half_vdd rise=2
meas tran t_ckl3 when v(ckl3)=half_vdd rise=2
meas tran t_ckl4 when v(ckl4)=half_vdd rise=2
meas tran t_ckl5 when v(ckl5)=half_vdd rise=2
meas tran t_ckl6 when v(ckl6)=half_vdd rise=2
meas tran t_ckl7 when v(ckl7)=half_vdd rise=2
meas tran t_ckl8 when v(ckl8)=half_vdd rise=2
meas tran t_ckl9 when v(ckl9)=half_vdd rise=2
meas tran t_ckl10 when v(ckl10)=half_vdd rise=2
meas tran t_ckl11 when v(ckl11)=half_vdd rise=2
meas tran t_ckl12 when v(ckl12)=half_vdd rise=2
meas tran t_ckl13 when v(ckl13)=half_vdd rise=2
meas tran t_ckl14 when v(ckl14)=half_vdd rise=2
meas tran t_ckl15 when v(ckl15)=half_vdd rise=2
let first = t_ckl1
let last = t_ckl1
if t_ckl2 < first
  let first = t_ckl2
end
if t_ckl2 > last
  let last = t_ckl2
end
if t_ckl3 < first
  let first = t_ckl3
end
if t_ckl3 > last
  let last = t_ckl3
end
if t_ckl4 < first
  let first = t_ckl4
end
if t_ckl4 > last
  let last = t_ckl4
end
if t_ckl5 < first
  let first = t_ckl5
end
if t_ckl5 > last
  let last = t_ckl5
end
if t_ckl6 < first
  let first = t_ckl6
end
if t_ckl6 > last
  let last = t_ckl6
end
if t_ckl7 < first
  let first = t_ckl7
end
if t_ckl7 > last
  let last = t_ckl7
end
if t_ckl8 < first
  let first = t_ckl8
end
if t_ckl8 > last
  let last = t_ckl8
end
if t_ckl9 < first
  let first = t_ckl9
end
if t_ckl9 > last
  let last = t_ckl9
end
if t_ckl10 < first
  let first = t_ckl10
end
if t_ckl10 > last
  let last = t_ckl10
end
if t_ckl11 < first
  let first = t_ckl11
end
if t_ckl11 > last
  let last = t_ckl11
end
if t_ckl12 < first
  let first = t_ckl12
end
if t_ckl12 > last
  let last = t_ckl12
end
if t_ckl13 < first
  let first = t_ckl13
end
if t_ckl13 > last
  let last = t_ckl13
end
if t_ckl14 < first
  let first = t_ckl14
end
if t_ckl14 > last
  let last = t_ckl14
end
if t_ckl15 < first
  let first = t_ckl15
end
if t_ckl15 > last
  let last = t_ckl15
end
let skew_ps = (last - first)*1e12
let cke_lead_ps = (first - t_cke)*1e12

* slowest latch clock edge, 20 to 80 percent
let ckl_rise_ps = 0
meas tran r20_1 when v(ckl1)=low_vdd rise=2
meas tran r80_1 when v(ckl1)=high_vdd rise=2
if (r80_1 - r20_1)*1e12 > ckl_rise_ps
  let ckl_rise_ps = (r80_1 - r20_1)*1e12
end
meas tran r20_8 when v(ckl8)=low_vdd rise=2
meas tran r80_8 when v(ckl8)=high_vdd rise=2
if (r80_8 - r20_8)*1e12 > ckl_rise_ps
  let ckl_rise_ps = (r80_8 - r20_8)*1e12
end
meas tran r20_15 when v(ckl15)=low_vdd rise=2
meas tran r80_15 when v(ckl15)=high_vdd rise=2
if (r80_15 - r20_15)*1e12 > ckl_rise_ps
  let ckl_rise_ps = (r80_15 - r20_15)*1e12
end

* The latch outputs must change only after the flops have sampled.
meas tran t_q1 when v(q1)=half_vdd cross=1 from=t_ckl1
meas tran t_q8 when v(q8)=half_vdd cross=1 from=t_ckl8
meas tran t_q15 when v(q15)=half_vdd cross=1 from=t_ckl15
let q_first = t_q1
if t_q8 < q_first
  let q_first = t_q8
end
if t_q15 < q_first
  let q_first = t_q15
end
let hold_window_ps = (q_first - t_cke)*1e12

echo "skew_ps = $&skew_ps"
echo "ckl_rise_ps = $&ckl_rise_ps"
echo "cke_lead_ps = $&cke_lead_ps"
echo "hold_window_ps = $&hold_window_ps"
.endc
.end
