* second-order preamplifier with active feedback
.subckt preamp INP INN OUTP OUTN NBIAS VDD VSS

* first stage
XRL1P VDD XP VSS sky130_fd_pr__res_high_po w=0.69 l=10.52 $ 5.1 kOhm, gm1*RL1 about 2.7, narrow for little cap on XP
XRL1N VDD XN VSS sky130_fd_pr__res_high_po w=0.69 l=10.52 $ matched to XRL1P
XM1A XN INP S1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ area for offset, input cap sets the DDA pole
XM1B XP INN S1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XM1A
XT1 S1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA, four NBIAS units

* second stage
XRL2P VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=10.52 $ equal to RL1 for equal time constants
XRL2N VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=10.52 $ matched to XRL2P
XM2A OUTN XP S2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm2*RL2 about 2.3, half the gate load of 4/0.5 on XP
XM2B OUTP XN S2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM2A
XT2 S2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 uA, four NBIAS units

* active feedback
* gm2*gmf*RL1*RL2 = 1 gives a damping of 1/sqrt(2) with equal time constants
XMFA XP OUTP SF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gmf about 86 uS, long for offset
XMFB XN OUTN SF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMFA
XTF SF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 nf=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 18 uA
.ends preamp
