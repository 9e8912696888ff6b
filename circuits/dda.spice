* differential-difference input stage
.subckt dda INP INN REFP REFN OUTP OUTN NREF VDD VSS

* load resistors
XRDP VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=24 $ 2.7 kOhm, drop 0.4 V, keeps the pairs saturated at full scale
XRDN VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=24 $ matched to XRDP

* pair A, INP against REFP
XM1 OUTN INP SA1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Vgs 0.85 V at ss_cold leaves the tail 0.2 V
XM2 OUTP REFP SA2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XRSA SA1 SA2 VSS sky130_fd_pr__res_high_po w=2 l=21 $ degeneration, linear to 375 mV
XT1 SA1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 nf=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 75 uA at typical from NREF, long for matching
XT2 SA2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 nf=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 75 uA at typical from NREF, long for matching

* pair B, INN against REFN
XM3 OUTP INN SB1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XM4 OUTN REFN SB2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XRSB SB1 SB2 VSS sky130_fd_pr__res_high_po w=2 l=21 $ matched to XRSA
XT3 SB1 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 nf=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 75 uA at typical from NREF, long for matching
XT4 SB2 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 nf=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 75 uA at typical from NREF, long for matching
.ends dda
