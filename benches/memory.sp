levcal4 latch memory, comparator 12 threshold after runs of 0s, of 1s and after one opposite decision
.include $ROOT/circuits/comparator.spice

.param centre=0.2 step=1m far=20m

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

* 50 ohm sources, a staircase about the centre
* Each level changes 0.8 ns after a source clock edge, clear of the latch
* decision that starts about 0.25 ns after it, and the chain settles by the next. After 5 cycles below the span the staircase rises
* through it (after a run of 0s), waits 3 cycles above, falls through it (after
* a run of 1s), waits 3 cycles below and rises again with a level 20 mV above
* the centre before each step (right after one opposite decision).
Vinpdc inp_dc 0 {1.25+centre}
Vinpstep inp_src inp_dc PWL(0n {-12*step} 11.8n {-12*step} 11.85n {-11*step} 13.8n {-11*step} 13.85n {-10*step} 
+ 15.8n {-10*step} 15.85n {-9*step} 17.8n {-9*step} 17.85n {-8*step} 19.8n {-8*step} 
+ 19.85n {-7*step} 21.8n {-7*step} 21.85n {-6*step} 23.8n {-6*step} 23.85n {-5*step} 
+ 25.8n {-5*step} 25.85n {-4*step} 27.8n {-4*step} 27.85n {-3*step} 29.8n {-3*step} 
+ 29.85n {-2*step} 31.8n {-2*step} 31.85n {-1*step} 33.8n {-1*step} 33.85n 0 35.8n 0 
+ 35.85n {1*step} 37.8n {1*step} 37.85n {2*step} 39.8n {2*step} 39.85n {3*step} 
+ 41.8n {3*step} 41.85n {4*step} 43.8n {4*step} 43.85n {5*step} 45.8n {5*step} 
+ 45.85n {6*step} 47.8n {6*step} 47.85n {7*step} 49.8n {7*step} 49.85n {8*step} 
+ 51.8n {8*step} 51.85n {9*step} 53.8n {9*step} 53.85n {10*step} 55.8n {10*step} 
+ 55.85n {11*step} 57.8n {11*step} 57.85n {12*step} 59.8n {12*step} 59.85n {17*step} 
+ 65.8n {17*step} 65.85n {12*step} 67.8n {12*step} 67.85n {11*step} 69.8n {11*step} 
+ 69.85n {10*step} 71.8n {10*step} 71.85n {9*step} 73.8n {9*step} 73.85n {8*step} 
+ 75.8n {8*step} 75.85n {7*step} 77.8n {7*step} 77.85n {6*step} 79.8n {6*step} 
+ 79.85n {5*step} 81.8n {5*step} 81.85n {4*step} 83.8n {4*step} 83.85n {3*step} 
+ 85.8n {3*step} 85.85n {2*step} 87.8n {2*step} 87.85n {1*step} 89.8n {1*step} 89.85n 0 
+ 91.8n 0 91.85n {-1*step} 93.8n {-1*step} 93.85n {-2*step} 95.8n {-2*step} 
+ 95.85n {-3*step} 97.8n {-3*step} 97.85n {-4*step} 99.8n {-4*step} 99.85n {-5*step} 
+ 101.8n {-5*step} 101.85n {-6*step} 103.8n {-6*step} 103.85n {-7*step} 105.8n {-7*step} 
+ 105.85n {-8*step} 107.8n {-8*step} 107.85n {-9*step} 109.8n {-9*step} 109.85n {-10*step} 
+ 111.8n {-10*step} 111.85n {-11*step} 113.8n {-11*step} 113.85n {-12*step} 
+ 115.8n {-12*step} 115.85n {-17*step} 121.8n {-17*step} 121.85n {far} 123.8n {far} 
+ 123.85n {-12*step} 125.8n {-12*step} 125.85n {far} 127.8n {far} 127.85n {-11*step} 
+ 129.8n {-11*step} 129.85n {far} 131.8n {far} 131.85n {-10*step} 133.8n {-10*step} 
+ 133.85n {far} 135.8n {far} 135.85n {-9*step} 137.8n {-9*step} 137.85n {far} 139.8n {far} 
+ 139.85n {-8*step} 141.8n {-8*step} 141.85n {far} 143.8n {far} 143.85n {-7*step} 
+ 145.8n {-7*step} 145.85n {far} 147.8n {far} 147.85n {-6*step} 149.8n {-6*step} 
+ 149.85n {far} 151.8n {far} 151.85n {-5*step} 153.8n {-5*step} 153.85n {far} 155.8n {far} 
+ 155.85n {-4*step} 157.8n {-4*step} 157.85n {far} 159.8n {far} 159.85n {-3*step} 
+ 161.8n {-3*step} 161.85n {far} 163.8n {far} 163.85n {-2*step} 165.8n {-2*step} 
+ 165.85n {far} 167.8n {far} 167.85n {-1*step} 169.8n {-1*step} 169.85n {far} 171.8n {far} 
+ 171.85n 0 173.8n 0 173.85n {far} 175.8n {far} 175.85n {1*step} 177.8n {1*step} 
+ 177.85n {far} 179.8n {far} 179.85n {2*step} 181.8n {2*step} 181.85n {far} 183.8n {far} 
+ 183.85n {3*step} 185.8n {3*step} 185.85n {far} 187.8n {far} 187.85n {4*step} 
+ 189.8n {4*step} 189.85n {far} 191.8n {far} 191.85n {5*step} 193.8n {5*step} 
+ 193.85n {far} 195.8n {far} 195.85n {6*step} 197.8n {6*step} 197.85n {far} 199.8n {far} 
+ 199.85n {7*step} 201.8n {7*step} 201.85n {far} 203.8n {far} 203.85n {8*step} 
+ 205.8n {8*step} 205.85n {far} 207.8n {far} 207.85n {9*step} 209.8n {9*step} 
+ 209.85n {far} 211.8n {far} 211.85n {10*step} 213.8n {10*step} 213.85n {far} 215.8n {far} 
+ 215.85n {11*step} 217.8n {11*step} 217.85n {far} 219.8n {far} 219.85n {12*step} 
+ 221.8n {12*step} 221.85n {-17*step})
Rinp inp_src inp 50
Vinndc inn_dc 0 {1.25-centre}
Vinnstep inn_dc inn_src PWL(0n {-12*step} 11.8n {-12*step} 11.85n {-11*step} 13.8n {-11*step} 13.85n {-10*step} 
+ 15.8n {-10*step} 15.85n {-9*step} 17.8n {-9*step} 17.85n {-8*step} 19.8n {-8*step} 
+ 19.85n {-7*step} 21.8n {-7*step} 21.85n {-6*step} 23.8n {-6*step} 23.85n {-5*step} 
+ 25.8n {-5*step} 25.85n {-4*step} 27.8n {-4*step} 27.85n {-3*step} 29.8n {-3*step} 
+ 29.85n {-2*step} 31.8n {-2*step} 31.85n {-1*step} 33.8n {-1*step} 33.85n 0 35.8n 0 
+ 35.85n {1*step} 37.8n {1*step} 37.85n {2*step} 39.8n {2*step} 39.85n {3*step} 
+ 41.8n {3*step} 41.85n {4*step} 43.8n {4*step} 43.85n {5*step} 45.8n {5*step} 
+ 45.85n {6*step} 47.8n {6*step} 47.85n {7*step} 49.8n {7*step} 49.85n {8*step} 
+ 51.8n {8*step} 51.85n {9*step} 53.8n {9*step} 53.85n {10*step} 55.8n {10*step} 
+ 55.85n {11*step} 57.8n {11*step} 57.85n {12*step} 59.8n {12*step} 59.85n {17*step} 
+ 65.8n {17*step} 65.85n {12*step} 67.8n {12*step} 67.85n {11*step} 69.8n {11*step} 
+ 69.85n {10*step} 71.8n {10*step} 71.85n {9*step} 73.8n {9*step} 73.85n {8*step} 
+ 75.8n {8*step} 75.85n {7*step} 77.8n {7*step} 77.85n {6*step} 79.8n {6*step} 
+ 79.85n {5*step} 81.8n {5*step} 81.85n {4*step} 83.8n {4*step} 83.85n {3*step} 
+ 85.8n {3*step} 85.85n {2*step} 87.8n {2*step} 87.85n {1*step} 89.8n {1*step} 89.85n 0 
+ 91.8n 0 91.85n {-1*step} 93.8n {-1*step} 93.85n {-2*step} 95.8n {-2*step} 
+ 95.85n {-3*step} 97.8n {-3*step} 97.85n {-4*step} 99.8n {-4*step} 99.85n {-5*step} 
+ 101.8n {-5*step} 101.85n {-6*step} 103.8n {-6*step} 103.85n {-7*step} 105.8n {-7*step} 
+ 105.85n {-8*step} 107.8n {-8*step} 107.85n {-9*step} 109.8n {-9*step} 109.85n {-10*step} 
+ 111.8n {-10*step} 111.85n {-11*step} 113.8n {-11*step} 113.85n {-12*step} 
+ 115.8n {-12*step} 115.85n {-17*step} 121.8n {-17*step} 121.85n {far} 123.8n {far} 
+ 123.85n {-12*step} 125.8n {-12*step} 125.85n {far} 127.8n {far} 127.85n {-11*step} 
+ 129.8n {-11*step} 129.85n {far} 131.8n {far} 131.85n {-10*step} 133.8n {-10*step} 
+ 133.85n {far} 135.8n {far} 135.85n {-9*step} 137.8n {-9*step} 137.85n {far} 139.8n {far} 
+ 139.85n {-8*step} 141.8n {-8*step} 141.85n {far} 143.8n {far} 143.85n {-7*step} 
+ 145.8n {-7*step} 145.85n {far} 147.8n {far} 147.85n {-6*step} 149.8n {-6*step} 
+ 149.85n {far} 151.8n {far} 151.85n {-5*step} 153.8n {-5*step} 153.85n {far} 155.8n {far} 
+ 155.85n {-4*step} 157.8n {-4*step} 157.85n {far} 159.8n {far} 159.85n {-3*step} 
+ 161.8n {-3*step} 161.85n {far} 163.8n {far} 163.85n {-2*step} 165.8n {-2*step} 
+ 165.85n {far} 167.8n {far} 167.85n {-1*step} 169.8n {-1*step} 169.85n {far} 171.8n {far} 
+ 171.85n 0 173.8n 0 173.85n {far} 175.8n {far} 175.85n {1*step} 177.8n {1*step} 
+ 177.85n {far} 179.8n {far} 179.85n {2*step} 181.8n {2*step} 181.85n {far} 183.8n {far} 
+ 183.85n {3*step} 185.8n {3*step} 185.85n {far} 187.8n {far} 187.85n {4*step} 
+ 189.8n {4*step} 189.85n {far} 191.8n {far} 191.85n {5*step} 193.8n {5*step} 
+ 193.85n {far} 195.8n {far} 195.85n {6*step} 197.8n {6*step} 197.85n {far} 199.8n {far} 
+ 199.85n {7*step} 201.8n {7*step} 201.85n {far} 203.8n {far} 203.85n {8*step} 
+ 205.8n {8*step} 205.85n {far} 207.8n {far} 207.85n {9*step} 209.8n {9*step} 
+ 209.85n {far} 211.8n {far} 211.85n {10*step} 213.8n {10*step} 213.85n {far} 215.8n {far} 
+ 215.85n {11*step} 217.8n {11*step} 217.85n {far} 219.8n {far} 219.85n {12*step} 
+ 221.8n {12*step} 221.85n {-17*step})
Rinn inn_src inn 50

* 500 MHz clock through the macro's spine driver and a leaf buffer
* The latch edge then comes about as long after the source edge as in the
* macro, which matters to the step the simulator takes across it.
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 950p 2n)
Rclk clk_src clk 25
Xspinedrv clk 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16
Cspine spine 0 150f $ spine wire and the other 14 leaf inputs
Xleaf spine 0 0 vdd vdd ckl sky130_fd_sc_hd__clkbuf_8
Cckl ckl 0 4f $ wire estimate, leaf to latch
Vhigh high_src 0 {vdd}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100

Xcmp inp inn t12 t4 low high ckl low low low low high nref nbias out vdd 0 comparator

* THERM flop as the output load
Xflop spine out 0 0 vdd vdd therm sky130_fd_sc_hd__dfxtp_1
Cout out 0 5f $ wire estimate to the encoder

.csparam half_vdd={vdd/2}

.control
save v(ckl) v(out) v(inp) v(inn) v(inp_src) v(inn_src)

* source centre
* The termination follows the resistor corner, so an open-circuit centre of
* 400 mV can leave the pins 10 to 20 mV off threshold 12, outside the coarse
* staircase. The centre is set from the source-to-pin ratio at the operating point.
op
let ratio = (v(inp) - v(inn)) / (v(inp_src) - v(inn_src))
let centre_open = 0.1 / ratio
alterparam centre = $&centre_open
reset

* coarse rising staircase, 1 mV a cycle
* The fine staircase is centred half a coarse step below the first 1, and its
* step is scaled by the source-to-pin divider so that it is 0.1 mV at the pins.
tran 10p 62n
let difference = v(inp) - v(inn)
let open = v(inp_src) - v(inn_src)
meas tran t_first_one when v(out)=half_vdd rise=1 from=9n
* The level is read at the latch edge that made the first 1, not at a fixed time
* before the output rose, because the decision takes longer at the slow corner.
meas tran t_sample when v(ckl)=half_vdd rise=last to=$&t_first_one
meas tran coarse find difference at=$&t_sample
meas tran coarse_open find open at=$&t_sample
let divider = 2 * coarse / coarse_open
let centre_fine = (coarse - 0.5e-3) / divider
let step_fine = 0.1e-3 / divider
alterparam centre = $&centre_fine
alterparam step = $&step_fine
reset

* fine staircase
tran 10p 226n
set wr_singlescale
set wr_vecnames
wrdata memory.dat v(ckl) v(out) v(inp) v(inn)
.endc
.end
