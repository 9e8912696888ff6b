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
XU0 D0 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1 mult=1 $ 1.5 uA unit sets the 2.5 mV step, 1.5 um wide to track NREF
XU1 D1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=2 mult=2 $ two units
XU2 D2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=4 mult=4 $ four units
XU3 D3 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=8 mult=8 $ eight units
XU4 D4 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=16 mult=16 $ sixteen units

* centring unit
* With CAL high one unit is pulled from OUTN, which lowers the threshold by half
* a step, so the search ends within half a step of zero in normal operation.
* With CAL low the unit runs into VDD to keep NREF's load and its drain steady.
XSC OUTN CAL DCENTRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to the bit switches
XSV VDD CALB DCENTRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, leaves the unit in saturation
XUC DCENTRE NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=5.4 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=1 mult=1 $ one unit, half a step

.ends trim_dac
