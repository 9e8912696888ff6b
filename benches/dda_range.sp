dda_range: linearity of each DDA pair of comparators 1 and 15 over the full input range
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/comparator_array.spice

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

* 50 ohm sources, open-circuit levels set per point
Vinp inp_src 0 DC 1.25 AC 1
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 0
Rinn inn_src inn 50

Vclk clk 0 0
Vhigh high 0 {vdd}
Vlow low 0 0
X1 inp inn t1 t15 low high clk low low low low high nref nbias out1 vdd 0 comparator_estimated
X15 inp inn t15 t1 low high clk low low low low high nref nbias out15 vdd 0 comparator_estimated
Xflop1 clk out1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xflop15 clk out15 0 0 vdd vdd q15 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* Pair A compares INP with REFP and pair B compares INN with REFN. An AC run from each
* source gives two equations a point, solved for the two pair gains, because the
* termination couples INP and INN. Values cross plots as variables.
* Points: pins at 1.45/1.05, 1.075/1.425, 1.425/1.075 and 1.05/1.45 V.

* source scale
* The termination follows the resistor corner, so fixed source levels would put the
* pins up to 40 mV beyond full scale at res high. The sources are scaled to the pins.
alter Vinp dc = 1.650
alter Vinn dc = 0.850
op
let t = 0.8 / (v(inp) - v(inn))
set scale = "$&t"

* top
alter Vinp dc = 1.25 + 0.2 * $scale
alter Vinn dc = 1.25 - 0.2 * $scale
alter @Vinp[acmag] = 1
alter @Vinn[acmag] = 0
ac lin 1 1e6 1e6
let t = real(v(inp))
set a1 = "$&t"
let t = real(v(inn))
set b1 = "$&t"
let t = real(v(x1.d1p) - v(x1.d1n))
set o1 = "$&t"
let t = real(v(x15.d1p) - v(x15.d1n))
set p1 = "$&t"
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 1
ac lin 1 1e6 1e6
let a2 = real(v(inp))
let b2 = real(v(inn))
let o2 = real(v(x1.d1p) - v(x1.d1n))
let p2 = real(v(x15.d1p) - v(x15.d1n))
let det = $b1 * a2 - $a1 * b2
let t = ($b1 * o2 - b2 * $o1) / det
set ga1_top = "$&t"
let t = ($a1 * o2 - a2 * $o1) / det
set gb1_top = "$&t"
let t = ($b1 * p2 - b2 * $p1) / det
set ga15_top = "$&t"
let t = ($a1 * p2 - a2 * $p1) / det
set gb15_top = "$&t"

* low1
alter Vinp dc = 1.25 - 0.175 * $scale
alter Vinn dc = 1.25 + 0.175 * $scale
alter @Vinp[acmag] = 1
alter @Vinn[acmag] = 0
ac lin 1 1e6 1e6
let t = real(v(inp))
set a1 = "$&t"
let t = real(v(inn))
set b1 = "$&t"
let t = real(v(x1.d1p) - v(x1.d1n))
set o1 = "$&t"
let t = real(v(x15.d1p) - v(x15.d1n))
set p1 = "$&t"
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 1
ac lin 1 1e6 1e6
let a2 = real(v(inp))
let b2 = real(v(inn))
let o2 = real(v(x1.d1p) - v(x1.d1n))
let p2 = real(v(x15.d1p) - v(x15.d1n))
let det = $b1 * a2 - $a1 * b2
let t = ($b1 * o2 - b2 * $o1) / det
set ga1_low1 = "$&t"
let t = ($a1 * o2 - a2 * $o1) / det
set gb1_low1 = "$&t"
let t = ($b1 * p2 - b2 * $p1) / det
set ga15_low1 = "$&t"
let t = ($a1 * p2 - a2 * $p1) / det
set gb15_low1 = "$&t"

* high15
alter Vinp dc = 1.25 + 0.175 * $scale
alter Vinn dc = 1.25 - 0.175 * $scale
alter @Vinp[acmag] = 1
alter @Vinn[acmag] = 0
ac lin 1 1e6 1e6
let t = real(v(inp))
set a1 = "$&t"
let t = real(v(inn))
set b1 = "$&t"
let t = real(v(x1.d1p) - v(x1.d1n))
set o1 = "$&t"
let t = real(v(x15.d1p) - v(x15.d1n))
set p1 = "$&t"
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 1
ac lin 1 1e6 1e6
let a2 = real(v(inp))
let b2 = real(v(inn))
let o2 = real(v(x1.d1p) - v(x1.d1n))
let p2 = real(v(x15.d1p) - v(x15.d1n))
let det = $b1 * a2 - $a1 * b2
let t = ($b1 * o2 - b2 * $o1) / det
set ga1_high15 = "$&t"
let t = ($a1 * o2 - a2 * $o1) / det
set gb1_high15 = "$&t"
let t = ($b1 * p2 - b2 * $p1) / det
set ga15_high15 = "$&t"
let t = ($a1 * p2 - a2 * $p1) / det
set gb15_high15 = "$&t"

* bottom
alter Vinp dc = 1.25 - 0.2 * $scale
alter Vinn dc = 1.25 + 0.2 * $scale
alter @Vinp[acmag] = 1
alter @Vinn[acmag] = 0
ac lin 1 1e6 1e6
let t = real(v(inp))
set a1 = "$&t"
let t = real(v(inn))
set b1 = "$&t"
let t = real(v(x1.d1p) - v(x1.d1n))
set o1 = "$&t"
let t = real(v(x15.d1p) - v(x15.d1n))
set p1 = "$&t"
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 1
ac lin 1 1e6 1e6
let a2 = real(v(inp))
let b2 = real(v(inn))
let o2 = real(v(x1.d1p) - v(x1.d1n))
let p2 = real(v(x15.d1p) - v(x15.d1n))
let det = $b1 * a2 - $a1 * b2
let t = ($b1 * o2 - b2 * $o1) / det
set ga1_bottom = "$&t"
let t = ($a1 * o2 - a2 * $o1) / det
set gb1_bottom = "$&t"
let t = ($b1 * p2 - b2 * $p1) / det
set ga15_bottom = "$&t"
let t = ($a1 * p2 - a2 * $p1) / det
set gb15_bottom = "$&t"

* own input +375 mV for pair A of comparator 1, -375 mV for its pair B, and the reverse for 15
let gain_ratio_1_pos = $ga1_top / $ga1_low1
let gain_ratio_1_neg = $gb1_top / $gb1_low1
let gain_ratio_15_neg = $ga15_bottom / $ga15_high15
let gain_ratio_15_pos = $gb15_bottom / $gb15_high15
echo "gain_ratio = $&gain_ratio_1_pos"
echo "gain_ratio = $&gain_ratio_1_neg"
echo "gain_ratio = $&gain_ratio_15_neg"
echo "gain_ratio = $&gain_ratio_15_pos"
.endc
.end
