levcal4 signal gate settling after CAL rises and falls, comparator 1
.include $ROOT/circuits/comparator.spice

* supply and bench reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* idle input at the common mode
Vinp inp_src 0 1.25
Rinp inp_src inp 50
Vinn inn_src 0 1.25
Rinn inn_src inn 50

Xterm inp inn vrt vrb 0 termination
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref

* CAL high from 50 ns to 150 ns, buffered as in the macro
Vcal cal_src 0 PULSE(0 {vdd} 50n 100p 100p 100n 1u)
Rcal cal_src cal 100
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4
Ccali cali 0 60f
Ccalb calb 0 60f

* 500 MHz latch clock, so kickback is present
Vclk clk_src 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rclk clk_src clk 25

Vtrimhi trim_hi 0 {vdd}
Vtrimlo trim_lo 0 0
Xcmp inp inn t1 t15 cali calb clk trim_lo trim_lo trim_lo trim_lo trim_hi nref nbias out vdd 0 comparator
Xtherm clk out 0 0 vdd vdd therm sky130_fd_sc_hd__dfxtp_1

.csparam half_vdd={vdd/2}

.control
set num_threads=1
save v(xcmp.gatep) v(xcmp.gaten) v(t1) v(t15) v(inp) v(inn) v(cali)
tran 10p 250n

* DDA input with CAL high, gates against their own taps
let held = (v(xcmp.gatep) - v(t1)) - (v(xcmp.gaten) - v(t15))
meas tran held_level find held at=149n
meas tran t_cal when v(cali)=half_vdd rise=1
let held_error = abs(held - held_level)
meas tran t_held when held_error=0.25m fall=last from=50n to=149n
let cal_settle_ns = (t_held - t_cal)*1e9
echo "cal_settle_ns = $&cal_settle_ns"

* settling constant of each held gate, from 2.5 mV to 0.25 mV
let error_a = v(xcmp.gatep) - v(t1)
let error_b = v(xcmp.gaten) - v(t15)
meas tran final_a find error_a at=149n
meas tran final_b find error_b at=149n
let error_a = abs(error_a - final_a)
let error_b = abs(error_b - final_b)
meas tran a_coarse when error_a=2.5m fall=last from=50n to=149n
meas tran a_fine when error_a=0.25m fall=last from=50n to=149n
meas tran b_coarse when error_b=2.5m fall=last from=50n to=149n
meas tran b_fine when error_b=0.25m fall=last from=50n to=149n
let tau_tap1_ns = (a_fine - a_coarse) / ln(10) * 1e9
let tau_tap15_ns = (b_fine - b_coarse) / ln(10) * 1e9
echo "held gate settling constant: tap 1 $&tau_tap1_ns ns, tap 15 $&tau_tap15_ns ns"

* signal gates back on the line after CAL falls
let line_a = v(xcmp.gatep) - v(inp)
let line_b = v(xcmp.gaten) - v(inn)
meas tran line_a_final find line_a at=249n
meas tran line_b_final find line_b at=249n
let line_a = abs(line_a - line_a_final)
let line_b = abs(line_b - line_b_final)
let line_error = (line_a + line_b + abs(line_a - line_b)) / 2
meas tran t_line when v(cali)=half_vdd fall=1
meas tran t_back when line_error=0.25m fall=last from=150n to=249n
let line_settle_ns = (t_back - t_line)*1e9
echo "line_settle_ns = $&line_settle_ns"
.endc
.end
