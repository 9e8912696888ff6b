* trim_ref: (VRT-VRB)/R_T current reference for the DDA tails and trim DAC units

.subckt trim_ref VDD VSS VRT VRB NBIAS NREF
XLOOP VDD VSS VRT VRB NBIAS NREF NREF trim_ref_loop
.ends trim_ref

* The OTA output (OUT) and the gate net (NREF) are separate ports only so that the
* loop-gain bench can put its probe between them. trim_ref ties them together.
.subckt trim_ref_loop VDD VSS VRT VRB NBIAS OUT NREF

* reference resistor and sink
XRT VRT X VSS sky130_fd_pr__res_high_po w=1 l=60 $ about 20 kOhm, 20 uA from a 0.4 V span
XMN X NREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA/um at L=1, same L as the DDA tails
C1 X VSS 10f $ wire estimate

* OTA, NMOS pair because the inputs sit at 1.05 V
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA from NBIAS, slews 40 pF of NREF gates
XMA1 D1 X TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large area for low offset
XMA2 OUT VRB TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMA1
XMP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L=0.5 for low systematic offset, wide for headroom
XMP2 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMP1
C2 D1 VSS 5f $ wire estimate

* dominant pole on NREF
XC1 NREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, keeps 60 degrees even without the mirror load
C3 NREF VSS 20f $ wire estimate

.ends trim_ref_loop
