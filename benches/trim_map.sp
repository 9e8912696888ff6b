levcal4 TRIM mapping, comparator 15 at code 31 and the others at 16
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

* latch clocks parked low, normal operation
Vclk clk_src 0 0
Rclk clk_src clk 25
Vcal cal_src 0 0
Rcal cal_src cal 100
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4

* trim code 16, comparator 15's low bits on their own source
Vtmid tmid_src 0 {vdd}
Rtmid tmid_src tmid 100
Vtlow tlow_src 0 0
Rtlow tlow_src tlow 100

* 50 ohm differential source, two equal slow ramps
* The first ramp runs at code 16. Comparator 15's low bits go high between
* the ramps, so the second ramp runs with it at code 31. The ramps rise at
* 4 mV/ns, so the chain's lag is the same in both and drops out of the shift.
Vinp inp_src 0 PWL(0 0.85 20n 0.85 220n 1.65 230n 0.85 260n 0.85 460n 1.65)
Rinp inp_src inp 50
Vinn inn_src 0 PWL(0 1.65 20n 1.65 220n 0.85 230n 1.65 260n 1.65 460n 0.85)
Rinn inn_src inn 50
Vtsel tsel_src 0 PWL(0 0 235n 0 236n {vdd})
Rtsel tsel_src tsel 100

Xterm inp inn vrt vrb 0 termination

Xarray inp inn cali calb nref nbias vdd 0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ clk clk clk clk clk clk clk clk clk clk clk clk clk clk clk
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tsel tsel tsel tsel tmid
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comparator_array

* KLU gives the same thresholds as the default solver here in half the time
.options klu

.control
save v(inp) v(inn) v(xarray.xcmp1.p3p) v(xarray.xcmp1.p3n)
+ v(xarray.xcmp2.p3p) v(xarray.xcmp2.p3n) v(xarray.xcmp3.p3p) v(xarray.xcmp3.p3n)
+ v(xarray.xcmp4.p3p) v(xarray.xcmp4.p3n) v(xarray.xcmp5.p3p) v(xarray.xcmp5.p3n)
+ v(xarray.xcmp6.p3p) v(xarray.xcmp6.p3n) v(xarray.xcmp7.p3p) v(xarray.xcmp7.p3n)
+ v(xarray.xcmp8.p3p) v(xarray.xcmp8.p3n) v(xarray.xcmp9.p3p) v(xarray.xcmp9.p3n)
+ v(xarray.xcmp10.p3p) v(xarray.xcmp10.p3n) v(xarray.xcmp11.p3p) v(xarray.xcmp11.p3n)
+ v(xarray.xcmp12.p3p) v(xarray.xcmp12.p3n) v(xarray.xcmp13.p3p) v(xarray.xcmp13.p3n)
+ v(xarray.xcmp14.p3p) v(xarray.xcmp14.p3n) v(xarray.xcmp15.p3p) v(xarray.xcmp15.p3n)

tran 1n 460n
let pin = v(inp) - v(inn)

* threshold of each comparator on both ramps
meas tran first1 find pin when v(xarray.xcmp1.p3p) = v(xarray.xcmp1.p3n) cross=1 from=20n to=220n
meas tran second1 find pin when v(xarray.xcmp1.p3p) = v(xarray.xcmp1.p3n) cross=1 from=260n to=460n
meas tran first2 find pin when v(xarray.xcmp2.p3p) = v(xarray.xcmp2.p3n) cross=1 from=20n to=220n
meas tran second2 find pin when v(xarray.xcmp2.p3p) = v(xarray.xcmp2.p3n) cross=1 from=260n to=460n
meas tran first3 find pin when v(xarray.xcmp3.p3p) = v(xarray.xcmp3.p3n) cross=1 from=20n to=220n
meas tran second3 find pin when v(xarray.xcmp3.p3p) = v(xarray.xcmp3.p3n) cross=1 from=260n to=460n
meas tran first4 find pin when v(xarray.xcmp4.p3p) = v(xarray.xcmp4.p3n) cross=1 from=20n to=220n
meas tran second4 find pin when v(xarray.xcmp4.p3p) = v(xarray.xcmp4.p3n) cross=1 from=260n to=460n
meas tran first5 find pin when v(xarray.xcmp5.p3p) = v(xarray.xcmp5.p3n) cross=1 from=20n to=220n
meas tran second5 find pin when v(xarray.xcmp5.p3p) = v(xarray.xcmp5.p3n) cross=1 from=260n to=460n
meas tran first6 find pin when v(xarray.xcmp6.p3p) = v(xarray.xcmp6.p3n) cross=1 from=20n to=220n
meas tran second6 find pin when v(xarray.xcmp6.p3p) = v(xarray.xcmp6.p3n) cross=1 from=260n to=460n
meas tran first7 find pin when v(xarray.xcmp7.p3p) = v(xarray.xcmp7.p3n) cross=1 from=20n to=220n
meas tran second7 find pin when v(xarray.xcmp7.p3p) = v(xarray.xcmp7.p3n) cross=1 from=260n to=460n
meas tran first8 find pin when v(xarray.xcmp8.p3p) = v(xarray.xcmp8.p3n) cross=1 from=20n to=220n
meas tran second8 find pin when v(xarray.xcmp8.p3p) = v(xarray.xcmp8.p3n) cross=1 from=260n to=460n
meas tran first9 find pin when v(xarray.xcmp9.p3p) = v(xarray.xcmp9.p3n) cross=1 from=20n to=220n
meas tran second9 find pin when v(xarray.xcmp9.p3p) = v(xarray.xcmp9.p3n) cross=1 from=260n to=460n
meas tran first10 find pin when v(xarray.xcmp10.p3p) = v(xarray.xcmp10.p3n) cross=1 from=20n to=220n
meas tran second10 find pin when v(xarray.xcmp10.p3p) = v(xarray.xcmp10.p3n) cross=1 from=260n to=460n
meas tran first11 find pin when v(xarray.xcmp11.p3p) = v(xarray.xcmp11.p3n) cross=1 from=20n to=220n
meas tran second11 find pin when v(xarray.xcmp11.p3p) = v(xarray.xcmp11.p3n) cross=1 from=260n to=460n
meas tran first12 find pin when v(xarray.xcmp12.p3p) = v(xarray.xcmp12.p3n) cross=1 from=20n to=220n
meas tran second12 find pin when v(xarray.xcmp12.p3p) = v(xarray.xcmp12.p3n) cross=1 from=260n to=460n
meas tran first13 find pin when v(xarray.xcmp13.p3p) = v(xarray.xcmp13.p3n) cross=1 from=20n to=220n
meas tran second13 find pin when v(xarray.xcmp13.p3p) = v(xarray.xcmp13.p3n) cross=1 from=260n to=460n
meas tran first14 find pin when v(xarray.xcmp14.p3p) = v(xarray.xcmp14.p3n) cross=1 from=20n to=220n
meas tran second14 find pin when v(xarray.xcmp14.p3p) = v(xarray.xcmp14.p3n) cross=1 from=260n to=460n
meas tran first15 find pin when v(xarray.xcmp15.p3p) = v(xarray.xcmp15.p3n) cross=1 from=20n to=220n
meas tran second15 find pin when v(xarray.xcmp15.p3p) = v(xarray.xcmp15.p3n) cross=1 from=260n to=460n

* shifts in mV
let shift_15_mv = (second15 - first15) * 1e3
let others_shift_mv = 0
let shift = abs(second1 - first1) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second2 - first2) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second3 - first3) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second4 - first4) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second5 - first5) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second6 - first6) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second7 - first7) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second8 - first8) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second9 - first9) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second10 - first10) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second11 - first11) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second12 - first12) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second13 - first13) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
let shift = abs(second14 - first14) * 1e3
if shift > others_shift_mv
  let others_shift_mv = shift
end
echo "shift_15_mv = $&shift_15_mv"
echo "others_shift_mv = $&others_shift_mv"
.endc
.end
