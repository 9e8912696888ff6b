* StrongARM latch, samples on the rising clock edge
.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* clocked tail and input pair
* Every device has twice its first size, so that the decision keeps its speed
* against the drawn wiring of about 9 fF on each regenerative node.
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ fast integration
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ small load on preamplifier 3
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to XM1

* regenerative pair
XM3 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ cross-coupled NMOS
XM4 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to XM3
XM5 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cross-coupled PMOS
XM6 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matched to XM5

* reset while the clock is low
XR1 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ precharge within half a cycle
XR2 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ precharge within half a cycle
XR3 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ clears the integration node
XR4 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ clears the integration node

* output inverters
* Both regenerative nodes see one equal inverter gate whatever the held
* decision is. A latch gate here loads them by the state it holds, which gave
* the comparator 2 mV of hysteresis.
XIP OUTP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ drives one NOR input and wire
XIN OUTP XN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ half the PMOS width
XJP OUTN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to XIP
XJN OUTN XP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matched to XIN
.ends strongarm
