* five-bit current-steering offset trim
.subckt trim_dac B0 B1 B2 B3 B4 CAL CALB OUTP OUTN NREF VDD VSS

* bit inverters
XIP0 BB0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
XIN0 BB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small switch gates
XIP1 BB1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
XIN1 BB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small switch gates
XIP2 BB2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
XIN2 BB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small switch gates
XIP3 BB3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
XIN3 BB3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small switch gates
XIP4 BB4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small switch gates
XIN4 BB4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small switch gates

* steering switches
* A set bit pulls its current from OUTP, which raises the threshold.
XSP0 OUTP B0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little load on the preamplifier
XSN0 OUTN BB0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XSP0
XSP1 OUTP B1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little load on the preamplifier
XSN1 OUTN BB1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XSP1
XSP2 OUTP B2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little load on the preamplifier
XSN2 OUTN BB2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XSP2
XSP3 OUTP B3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little load on the preamplifier
XSN3 OUTN BB3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XSP3
XSP4 OUTP B4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little load on the preamplifier
XSN4 OUTN BB4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XSP4

* unit current sources
* One instance a bit. m and mult go together, so the bit carries 2^b units of
* current and its mismatch draw has the area of 2^b units.
XU0 D0 NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1 mult=1 $ 1.5 uA unit sets the 2.5 mV step, 1.5 um wide against the narrow-width shift
XU1 D1 NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=2 mult=2 $ two units
XU2 D2 NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=4 mult=4 $ four units
XU3 D3 NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=8 mult=8 $ eight units
XU4 D4 NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=16 mult=16 $ sixteen units

* centring unit
* With CAL high one unit is pulled from OUTN, which lowers the threshold by half
* a step, so the search ends within half a step of zero in normal operation.
* With CAL low the unit runs into VDD to keep NUNIT's load and its drain steady.
XSC OUTN CAL DCENTRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to the bit switches
XSV VDD CALB DCENTRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leaves the unit in saturation
XUC DCENTRE NUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1 mult=1 $ one unit, half a step

* unit bias
* The gain ahead of the DAC rises by about a fifth from 1.62 to 1.98 V with the
* constant-gm tails, while NREF stays put. XRF and XRS lift the diode's source by
* a fixed share of VDD, so the unit current rises with the supply by about as
* much. The lift is a resistor ratio, so it also halves the unit's dependence on
* the resistor corner.
XBN PGATE NREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 4 uA from NREF, 3/4 keeps the step balanced between ss cold and ff hot
XBP1 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg keeps XBN saturated at ss, 1.62 V, long for matching
XBP2 NUNIT PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XBP1
XBD0 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode, six units with the lift give 1.5 uA a unit
XBD1 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode
XBD2 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode
XBD3 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode
XBD4 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode
XBD5 NUNIT NUNIT SHIFT VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ unit diode
XRS SHIFT VSS VSS sky130_fd_pr__res_high_po w=1 l=18 $ about 6 kOhm, lifts SHIFT about 60 mV
XRF FEED SHIFT VSS sky130_fd_pr__res_high_po w=1 l=420 $ about 140 kOhm, 18/420 of the supply swing reaches SHIFT
XBF VDD VDD FEED VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes about 1 V off VDD, so a 60 mV lift still follows the whole supply swing

.ends trim_dac
