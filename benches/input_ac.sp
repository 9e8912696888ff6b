levcal4 input bandwidth, termination to the DDA gate of comparator 1
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/comparator_array.spice

* supply and bench reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* references and bias
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref

* latch clocks parked low, normal operation, trim code 16
Vclk clk_src 0 0
Rclk clk_src clk 25
Vcal cal_src 0 0
Rcal cal_src cal 100
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4
Vtmid tmid_src 0 {vdd}
Rtmid tmid_src tmid 100
Vtlow tlow_src 0 0
Rtlow tlow_src tlow 100

* 50 ohm differential source into the termination, DC level set per run
Vinp inp_src 0 DC 1.25 AC 1
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 1 180
Rinn inn_src inn 50
Xterm inp inn vrt vrb 0 termination

Xarray inp inn cali calb nref nbias vdd 0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comparator_array

* Each operating point needs gmin stepping (the self-biased references and
* fifteen held latches), so we skip the direct attempt and step gmin by 3
* rather than 10, which roughly halves the iterations at tt. KLU gives the
* same figures as the default solver on this netlist.
.options klu noopiter gminfactor=3

.control
save v(inp) v(xarray.inp_1)

* INP at 1.05, 1.25 and 1.45 V: open-circuit levels are twice the offset
foreach level 0.85 1.25 1.65
  alter Vinp dc = $level
  let other = 2.5 - $level
  alter Vinn dc = $&other
  ac dec 20 1e7 1e12
  let ratio = mag(v(xarray.inp_1) / v(inp))
  let ratio_db = db(ratio)
  let floor_db = ratio_db[0] - 3
  meas ac f3db when ratio_db = $&floor_db fall=1
  let bw_ghz = f3db / 1e9
  echo "bw_ghz = $&bw_ghz"
end
.endc
.end
