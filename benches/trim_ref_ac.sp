* trim_ref_ac: loop gain of the trim reference

.param rsup=2 rref=5

VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD {rsup}
VRT VRT_SRC 0 1.45
RVRT VRT_SRC VRT {rref}
VRB VRB_SRC 0 1.05
RVRB VRB_SRC VRB {rref}

XBIAS VDD 0 NBIAS bias

* Middlebrook double injection at the OTA output: VINJ in series between OUT and the
* NREF gate net, IINJ into OUT. Both are zero at DC, so the loop stays closed for
* the operating point and is opened for AC only.
XLOOP VDD 0 VRT VRB NBIAS OUT NREF trim_ref_loop
VINJ NREF OUT DC 0 AC 0
IINJ 0 OUT DC 0 AC 0

* real gate load: the DDA and trim DAC of all 15 comparators, inputs idle, code 16, CAL low
VCM CM 0 1.25
VPRELOAD PRELOAD 0 {vdd-0.3}
VHI HI 0 {vdd}
XDDA1 CM CM CM CM DDAP1 DDAN1 NREF VDD 0 dda
XDDA2 CM CM CM CM DDAP2 DDAN2 NREF VDD 0 dda
XDDA3 CM CM CM CM DDAP3 DDAN3 NREF VDD 0 dda
XDDA4 CM CM CM CM DDAP4 DDAN4 NREF VDD 0 dda
XDDA5 CM CM CM CM DDAP5 DDAN5 NREF VDD 0 dda
XDDA6 CM CM CM CM DDAP6 DDAN6 NREF VDD 0 dda
XDDA7 CM CM CM CM DDAP7 DDAN7 NREF VDD 0 dda
XDDA8 CM CM CM CM DDAP8 DDAN8 NREF VDD 0 dda
XDDA9 CM CM CM CM DDAP9 DDAN9 NREF VDD 0 dda
XDDA10 CM CM CM CM DDAP10 DDAN10 NREF VDD 0 dda
XDDA11 CM CM CM CM DDAP11 DDAN11 NREF VDD 0 dda
XDDA12 CM CM CM CM DDAP12 DDAN12 NREF VDD 0 dda
XDDA13 CM CM CM CM DDAP13 DDAN13 NREF VDD 0 dda
XDDA14 CM CM CM CM DDAP14 DDAN14 NREF VDD 0 dda
XDDA15 CM CM CM CM DDAP15 DDAN15 NREF VDD 0 dda
XDAC1 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC2 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC3 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC4 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC5 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC6 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC7 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC8 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC9 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC10 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC11 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC12 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC13 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC14 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
XDAC15 0 0 0 0 HI 0 HI PRELOAD PRELOAD NREF VDD 0 trim_dac
CNREF NREF 0 300f $ wire estimate, NREF routed past 15 comparators

* closed-loop copy for comparison with the probed instance
XREF VDD 0 VRT VRB NBIAS NREF_CLOSED trim_ref

.control
set num_threads=1

* the probed and the closed-loop NREF must agree
op
echo "nref_v = $&v(nref_closed)"
echo "probe_nref_v = $&v(nref)"

* voltage injection
alter @VINJ[acmag]=1
alter @IINJ[acmag]=0
ac dec 10 1k 3g
let tv = -v(out)/v(nref)
set vplot = $curplot

* current injection
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac dec 10 1k 3g
let iside = -i(vinj)
let ti = (1 - iside)/iside

let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let freq = frequency
let n = length(tdb)
let k = 0
while k < n - 1
  if tdb[k] >= 0 and tdb[k+1] < 0
    break
  end
  let k = k + 1
end

* first 0 dB crossing, interpolated in log frequency. A loop with no crossing, or
* with positive feedback at DC, prints no figure and so fails.
let dcsign = real(t[0])
if k < n - 1 and dcsign > 0
  let share = tdb[k]/(tdb[k] - tdb[k+1])
  let ugf_mhz = real(freq[k])*exp(share*ln(real(freq[k+1])/real(freq[k])))/1e6
  let pm = 180 + tph[k] + share*(tph[k+1] - tph[k])
  let dcdb = tdb[0]
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf_mhz"
  echo "dc_loop_gain_db = $&dcdb"
end
.endc
.end
