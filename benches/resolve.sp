resolve: comparator 8 decision time for a 35 mV input alternating in sign each cycle
.include $ROOT/circuits/comparator.spice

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

* 50 ohm sources, open-circuit swing twice the 35 mV seen at the pins
* The input changes 100 ps after each sampling edge, so it has a full cycle to settle.
Vinp inp_src 0 PULSE(1.215 1.285 1.1n 50p 50p 1.95n 4n)
Rinp inp_src inp 50
Vinn inn_src 0 PULSE(1.285 1.215 1.1n 50p 50p 1.95n 4n)
Rinn inn_src inn 50

* 500 MHz sample clock
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 950p 2n)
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
save v(clk) v(out) v(vdd_src)
tran 5p 16n
let supply = v(vdd_src)[0]
let vhalf = supply / 2
let vhigh = 0.9 * supply
let vlow = 0.1 * supply
let t = time
let c = v(clk)
let o = v(out)

* Clock edges 2 to 7 sample +35, -35, +35 ... mV, so OUT rises after even edges and
* falls after odd ones. Each delay runs from the clock's 50% crossing to OUT passing
* 90% (rising) or 10% (falling) of the supply, both interpolated between points.
let worst = 0
let edges = 0
let decisions = 0
let waiting = 0
let tclk = 0
let k = 1
let npts = length(t)
while k < npts
  if c[k - 1] < vhalf
    if c[k] >= vhalf
      let edges = edges + 1
      let tclk = t[k - 1] + (vhalf - c[k - 1]) / (c[k] - c[k - 1]) * (t[k] - t[k - 1])
      if edges >= 2
        if edges <= 7
          let waiting = 1
        end
      end
    end
  end
  if waiting = 1
    let done = 0
    if edges % 2 = 0
      if o[k - 1] < vhigh
        if o[k] >= vhigh
          let tout = t[k - 1] + (vhigh - o[k - 1]) / (o[k] - o[k - 1]) * (t[k] - t[k - 1])
          let done = 1
        end
      end
    else
      if o[k - 1] > vlow
        if o[k] <= vlow
          let tout = t[k - 1] + (o[k - 1] - vlow) / (o[k - 1] - o[k]) * (t[k] - t[k - 1])
          let done = 1
        end
      end
    end
    if done = 1
      let decisions = decisions + 1
      let waiting = 0
      if tout - tclk > worst
        let worst = tout - tclk
      end
    end
  end
  let k = k + 1
end

* a decision that never came leaves no figure
if decisions = 6
  let t_valid_ns = worst * 1e9
  echo "t_valid_ns = $&t_valid_ns"
else
  echo "only $&decisions of 6 decisions reached a valid level"
end

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata resolve.dat v(clk) v(out)
.endc
.end
