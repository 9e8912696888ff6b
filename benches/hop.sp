levcal4 comparator 15 after a full-scale hop, schematic with wiring loads beside the drawn comparator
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
Xterm inp inn vrt vrb 0 termination
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref

* The converter bench's hop from the centre of code 0 to that of code 15,
* -375 mV to +375 mV at the pins for a nominal termination, through 50 ohm.
Vinp inp_src 0 PWL(0 0.875 10.1n 0.875 10.15n 1.625)
Rinp inp_src inp 50
Vinn inn_src 0 PWL(0 1.625 10.1n 1.625 10.15n 0.875)
Rinn inn_src inn 50

* latches held in reset, trim code 16, normal operation
Vclk clk_src 0 0
Rclk clk_src clk 25
Vhigh high_src 0 {vdd}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100
Xest inp inn t15 t1 low high clk low low low low high nref nbias outest vdd 0 comparator_estimated
Xdrawn inp inn t15 t1 low high clk low low low low high nref nbias outdrawn vdd 0 comparator

.control
set num_threads=1
save v(inp) v(inn) v(t15) v(t1) v(xest.d1p) v(xest.d1n) v(xest.p3p) v(xest.p3n) v(xdrawn.d1p) v(xdrawn.d1n) v(xdrawn.p3p) v(xdrawn.p3n)
tran 5p 14n

* zero crossings of the DDA and chain outputs after the hop
let dda_est = v(xest.d1p) - v(xest.d1n)
let chain_est = v(xest.p3p) - v(xest.p3n)
let dda_drawn = v(xdrawn.d1p) - v(xdrawn.d1n)
let chain_drawn = v(xdrawn.p3p) - v(xdrawn.p3n)
let overdrive = v(inp) - v(inn) - v(t15) + v(t1)
meas tran t_dda_est when dda_est=0 rise=1 from=10.1n
meas tran t_chain_est when chain_est=0 rise=1 from=10.1n
meas tran t_dda_drawn when dda_drawn=0 rise=1 from=10.1n
meas tran t_chain_drawn when chain_drawn=0 rise=1 from=10.1n
meas tran overdrive_v find overdrive at=13.9n
let overdrive_mv = overdrive_v * 1e3
let dda_estimated_ns = (t_dda_est - 10.1e-9) * 1e9
let chain_estimated_ns = (t_chain_est - 10.1e-9) * 1e9
let dda_drawn_ns = (t_dda_drawn - 10.1e-9) * 1e9
let chain_drawn_ns = (t_chain_drawn - 10.1e-9) * 1e9
echo "overdrive_mv = $&overdrive_mv"
echo "dda_estimated_ns = $&dda_estimated_ns"
echo "chain_estimated_ns = $&chain_estimated_ns"
echo "dda_drawn_ns = $&dda_drawn_ns"
echo "chain_drawn_ns = $&chain_drawn_ns"
.endc
.end
