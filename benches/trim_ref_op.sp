* trim_ref_op: saturation margin of every bias and trim_ref device

.param rsup=2 rref=5

VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD {rsup}
VRT VRT_SRC 0 1.45
RVRT VRT_SRC VRT {rref}
VRB VRB_SRC 0 1.05
RVRB VRB_SRC VRB {rref}

XBIAS VDD 0 NBIAS bias
XREF VDD 0 VRT VRB NBIAS NREF trim_ref

* a preamplifier tail, a DDA tail and a trim DAC as in the comparator, drains at typical levels
VLOAD LOADD 0 0.4
XMLB LOADD NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLR LOADD NREF 0 0 sky130_fd_pr__nfet_01v8 w=19 l=1 nf=2 ad=5.51 as=5.51 pd=38.58 ps=38.58
VDACP DACP 0 1.2
VDACN DACN 0 1.2
XDAC VDD VDD VDD VDD VDD 0 VDD DACP DACN NREF VDD 0 trim_dac

.control
set num_threads=1
op

* margin = |vds| - |vdsat| for every device, PMOS signs folded
let worst = 1e3
foreach dev xbias.xm1 xbias.xm2a xbias.xm2b xbias.xm2c xbias.xm2d xbias.xm6 xbias.xms2 xbias.xms3 xbias.xms4 xref.xloop.xmn xref.xloop.xmt xref.xloop.xma1 xref.xloop.xma2 xdac.xbn xdac.xbd0 xdac.xbf xdac.xu0
  let vds = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000*(abs(vds) - abs(vdsat))
  echo "sat $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach dev xbias.xm3 xbias.xm4 xbias.xm5 xbias.xms1 xref.xloop.xmp1 xref.xloop.xmp2 xdac.xbp1 xdac.xbp2
  let vds = @m.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = 1000*(abs(vds) - abs(vdsat))
  echo "sat $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin < worst
    let worst = margin
  end
end

let ibias = 1e6*@m.xbias.xm6.msky130_fd_pr__nfet_01v8[id]
let iref = 1e6*@m.xref.xloop.xmn.msky130_fd_pr__nfet_01v8[id]
let itail_pre = 1e6*@m.xmlb.msky130_fd_pr__nfet_01v8[id]
let itail_dda = 1e6*@m.xmlr.msky130_fd_pr__nfet_01v8[id]
let iunit = 1e6*@m.xdac.xu0.msky130_fd_pr__nfet_01v8[id]
let x_error = 1000*(v(xref.xloop.x) - v(vrb))
let isupply = -1e6*i(vdd)
echo "min_sat_margin_mv = $&worst"
echo "nbias_v = $&v(nbias)"
echo "nref_v = $&v(nref)"
echo "ibias_ua = $&ibias"
echo "iref_ua = $&iref"
echo "tail_pre_ua = $&itail_pre"
echo "tail_dda_ua = $&itail_dda"
echo "dac_unit_ua = $&iunit"
echo "x_error_mv = $&x_error"
echo "supply_ua = $&isupply"
.endc
.end
