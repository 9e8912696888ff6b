chain_ac: comparator 8 chain gain and bandwidth, DDA gates to the latch input
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/termination.spice
.include $ROOT/circuits/ladder.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_ref.spice

* supply and bench reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* references and bias
Xterm inp inn vrt vrb 0 termination
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref

* 50 ohm differential source at the termination's common mode
Vinp inp_src 0 DC 1.25 AC 0.5
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 0.5 180
Rinn inn_src inn 50

* clock parked low, normal operation, trim code 16
Vclk clk_src 0 0
Rclk clk_src clk 25
Vhigh high_src 0 {vdd}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100

Xcmp inp inn t8 t8 low high clk low low low low high nref nbias out vdd 0 comparator

* encoder flop as the output load
Xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cout out 0 5f $ wire estimate to the encoder

.control
set num_threads=1
save v(inp) v(inn) v(xcmp.p3p) v(xcmp.p3n)
ac dec 50 1e6 20e9
let gain = db((v(xcmp.p3p) - v(xcmp.p3n)) / (v(inp) - v(inn)))
let f = real(frequency)
let gain_db = gain[0]
let floor = gain_db - 3

* first point below the -3 dB level, interpolated on a log frequency axis
let bw_mhz = 0
let k = 1
let npts = length(gain)
while k < npts
  if gain[k] < floor
    if bw_mhz = 0
      let share = (gain[k - 1] - floor) / (gain[k - 1] - gain[k])
      let bw_mhz = 10 ^ (log10(f[k - 1]) + share * (log10(f[k]) - log10(f[k - 1]))) / 1e6
    end
  end
  let k = k + 1
end

let peaking_db = vecmax(gain) - gain_db
if peaking_db < 0
  let peaking_db = 0
end
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata chain_ac.dat gain
.endc
.end
