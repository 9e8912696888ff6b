levcal4 converter, full-scale ramp then code hops at 500 MS/s, trim at mid-scale
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/clock_tree.spice
.include $ROOT/circuits/encoder.spice
.include $ROOT/circuits/comparator_array.spice
.include $ROOT/circuits/levcal4.spice

* supply and bench reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* 500 MHz clock, rising edges at 1 ns + 2n ns
Vclk clk_src 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rclk clk_src clk 25

* static controls, trim code 16 on every comparator
Vtmid tmid_src 0 {vdd}
Rtmid tmid_src tmid 100
Vtlow tlow_src 0 0
Rtlow tlow_src tlow 100
Vcal cal_src 0 0
Rcal cal_src cal 100

* 50 ohm source, -400 mV to +400 mV at the pins from 6 ns to 206 ns, then one
* level a cycle at code centres from 206 ns: hops 15 to 3, 3 to 9, 9 to 2, across
* full scale, then 16 fixed pseudo-random codes. Open-circuit values are twice
* the pin swing about 1.25 V, because the source and the termination divide it.
Vinp inp_src 0 PWL(0 0.85 6n 0.85 206n 1.65
+ 206.1n 1.0250 208n 1.0250 208.1n 1.3250 210n 1.3250 210.1n 0.9750 212n 0.9750
+ 212.1n 0.8750 214n 0.8750 214.1n 1.6250 216n 1.6250 216.1n 0.8750 218n 0.8750
+ 218.1n 1.2750 220n 1.2750 220.1n 1.2250 222n 1.2250 222.1n 1.2250 224n 1.2250
+ 224.1n 1.3250 226n 1.3250 226.1n 1.0250 228n 1.0250 228.1n 1.4750 230n 1.4750
+ 230.1n 1.6250 232n 1.6250 232.1n 1.0750 234n 1.0750 234.1n 0.9750 236n 0.9750
+ 236.1n 0.9750 238n 0.9750 238.1n 0.8750 240n 0.8750 240.1n 1.4750 242n 1.4750
+ 242.1n 1.3250 244n 1.3250 244.1n 0.9250 246n 0.9250 246.1n 1.2250 248n 1.2250
+ 248.1n 1.4250 250n 1.4250 250.1n 1.2750 252n 1.2750 252.1n 1.1250)
Rinp inp_src inp 50
Vinn inn_src 0 PWL(0 1.65 6n 1.65 206n 0.85
+ 206.1n 1.4750 208n 1.4750 208.1n 1.1750 210n 1.1750 210.1n 1.5250 212n 1.5250
+ 212.1n 1.6250 214n 1.6250 214.1n 0.8750 216n 0.8750 216.1n 1.6250 218n 1.6250
+ 218.1n 1.2250 220n 1.2250 220.1n 1.2750 222n 1.2750 222.1n 1.2750 224n 1.2750
+ 224.1n 1.1750 226n 1.1750 226.1n 1.4750 228n 1.4750 228.1n 1.0250 230n 1.0250
+ 230.1n 0.8750 232n 0.8750 232.1n 1.4250 234n 1.4250 234.1n 1.5250 236n 1.5250
+ 236.1n 1.5250 238n 1.5250 238.1n 1.6250 240n 1.6250 240.1n 1.0250 242n 1.0250
+ 242.1n 1.1750 244n 1.1750 244.1n 1.5750 246n 1.5750 246.1n 1.2750 248n 1.2750
+ 248.1n 1.0750 250n 1.0750 250.1n 1.2250 252n 1.2250 252.1n 1.3750)
Rinn inn_src inn 50

* output loads
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cclkdiv clkdiv 0 10f

Xdut vdd 0 inp inn vrt vrb clk cal
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid tlow tlow tlow tlow tmid
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 clkdiv d0 d1 d2 d3 levcal4

* KLU runs this deck nearly three times as fast as the default Sparse solver.
* trtol=1 keeps the steps across the latch clock edges near 30 ps, where the
* default tolerance took one step of about 85 ps and the latches decided wrong
* now and then.
.options klu trtol=1

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(inp) v(inn) v(vdd) i(Vvdd) v(xdut.ckl1) v(xdut.q1) v(xdut.xarray.xcmp1.p3p) v(xdut.xarray.xcmp1.p3n) v(xdut.ckl8) v(xdut.q8) v(xdut.xarray.xcmp8.p3p) v(xdut.xarray.xcmp8.p3n) v(xdut.ckl12) v(xdut.q12) v(xdut.xarray.xcmp12.p3p) v(xdut.xarray.xcmp12.p3n) v(xdut.ckl13) v(xdut.q13) v(xdut.xarray.xcmp13.p3p) v(xdut.xarray.xcmp13.p3n) v(xdut.ckl14) v(xdut.q14) v(xdut.xarray.xcmp14.p3p) v(xdut.xarray.xcmp14.p3n) v(xdut.ckl15) v(xdut.q15) v(xdut.xarray.xcmp15.p3p) v(xdut.xarray.xcmp15.p3n)
tran 100p 262n
let supply_power = -v(vdd) * i(Vvdd)
meas tran power_avg avg supply_power from=6n to=206n
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(clk) v(d0) v(d1) v(d2) v(d3) v(inp) v(inn) v(xdut.ckl1) v(xdut.q1) v(xdut.xarray.xcmp1.p3p) v(xdut.xarray.xcmp1.p3n) v(xdut.ckl8) v(xdut.q8) v(xdut.xarray.xcmp8.p3p) v(xdut.xarray.xcmp8.p3n) v(xdut.ckl12) v(xdut.q12) v(xdut.xarray.xcmp12.p3p) v(xdut.xarray.xcmp12.p3n) v(xdut.ckl13) v(xdut.q13) v(xdut.xarray.xcmp13.p3p) v(xdut.xarray.xcmp13.p3n) v(xdut.ckl14) v(xdut.q14) v(xdut.xarray.xcmp14.p3p) v(xdut.xarray.xcmp14.p3n) v(xdut.ckl15) v(xdut.q15) v(xdut.xarray.xcmp15.p3p) v(xdut.xarray.xcmp15.p3n)
.endc
.end
