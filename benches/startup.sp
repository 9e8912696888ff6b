* startup: bias and trim_ref settling after a supply ramp of 1 us and of 100 us

.param rsup=2 rref=5 tramp=1u

VDD VDD_SRC 0 PWL(0 0 {tramp} {vdd})
RVDD VDD_SRC VDD {rsup}
VRT VRT_SRC 0 PWL(0 0 {tramp} 1.45)
RVRT VRT_SRC VRT {rref}
VRB VRB_SRC 0 PWL(0 0 {tramp} 1.05)
RVRB VRB_SRC VRB {rref}

XBIAS VDD 0 NBIAS bias
XREF VDD 0 VRT VRB NBIAS NREF trim_ref

* NBIAS gate load: 45 preamplifiers with 43.6 um of 0.5 um tail gates each, one 20/0.5 tail measured
VPRE PRED 0 0.5
VPRELOAD PRELOADD 0 0.5
XMPRE PRED NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPRELOAD PRELOADD NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=97 ad=5.8 as=5.8 pd=40.58 ps=40.58
CNBIAS NBIAS 0 300f $ wire estimate, NBIAS routed past 15 comparators

* NREF gate load: 60 DDA tails of 19/1 and the unit bias of 15 trim DACs, one DDA tail
* and one whole DAC measured
VDDA DDAD 0 0.35
VDDALOAD DDALOADD 0 0.35
XMDDA DDAD NREF 0 0 sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMDDALOAD DDALOADD NREF 0 0 sky130_fd_pr__nfet_01v8 w=19 l=1 m=59 ad=5.51 as=5.51 pd=38.58 ps=38.58
VBNLOAD BNLOADD 0 1.0
XMBNLOAD BNLOADD NREF 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 m=14 ad=0.87 as=0.87 pd=6.58 ps=6.58
CNREF NREF 0 300f $ wire estimate

* one trim DAC at code 31, every unit into OUTP
VDACP DACP 0 1.4
VDACN DACN 0 1.4
XDAC VDD VDD VDD VDD VDD 0 VDD DACP DACN NREF VDD 0 trim_dac

.control
set num_threads=1
save i(vpre) i(vdda) i(vdacp) i(vdd)

* settle_ns is printed once a ramp, 1 us first: the last time a tail copy or the
* DAC current is more than 1% from its final value, counted from the end of the ramp
foreach ramp 1e-6 1e-4
  alterparam tramp = $ramp
  reset
  let stop = $ramp + 4e-6
  let step = 5e-9
  tran $&step $&stop 0 $&step
  let last = length(time) - 1
  let pre = -i(vpre)
  let dda = -i(vdda)
  let pre_off = abs(pre - pre[last]) gt 0.01*abs(pre[last])
  let dda_off = abs(dda - dda[last]) gt 0.01*abs(dda[last])
  let dac = -i(vdacp)
  let dac_off = abs(dac - dac[last]) gt 0.01*abs(dac[last])
  let late = vecmax(time*((pre_off + dda_off + dac_off) gt 0))
  let settle = 1e9*(late - $ramp)
  if settle < 0
    let settle = 0
  end
  let pre_ua = 1e6*pre[last]
  let dda_ua = 1e6*dda[last]
  let dac_ua = 1e6*dac[last]
  echo "settle_ns = $&settle"
  echo "pre_tail_ua = $&pre_ua"
  echo "dda_tail_ua = $&dda_ua"
  echo "dac_ua = $&dac_ua"
end
.endc
.end
