* calibration switch on the DDA signal gates
.subckt cal_switch CAL CALB TAPP TAPN INP INN GATEP GATEN VDD VSS

* input switches, closed with CAL low
XNIP INP CALB GATEP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ helps the PMOS at the low end of the range at tt and ff
XPIP INP CAL GATEP WELLP sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=10 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ 2 GHz at 1.05 V ss cold, wider only loads the line
XNIN INN CALB GATEN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ matched to XNIP
XPIN INN CAL GATEN WELLN sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=10 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ matched to XPIP

* input switch wells
* The well follows the line with CAL low, so the PMOS has no body effect. With
* CAL high it goes to VDD, so its junctions do not couple the line onto the held gate.
XWIP INP CAL WELLP WELLP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the well needs only its own charge
XWVP VDD CALB WELLP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ holds the well on VDD against line edges while CAL is high; 4 um let a 1010 line move the held gate by 22 to 25 mV at ss cold
XWIN INN CAL WELLN WELLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XWIP
XWVN VDD CALB WELLN VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ matched to XWVP

* tap switches, closed with CAL high
XNTP TAPP CAL GATEP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the lower taps at tt and ff
XPTP TAPP CALB GATEP WELLTP sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ held gate about 0.1 ns at tap 1, ss cold
XNTN TAPN CAL GATEN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XNTP
XPTN TAPN CALB GATEN WELLTN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ matched to XPTP

* tap switch wells
* On the tap with CAL high for no body effect, on VDD with CAL low so the
* gate-side junction never forward-biases while the gate follows the line.
XWTP TAPP CALB WELLTP WELLTP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near threshold at tap 1 ss cold, sized for a fast well
XWUP VDD CAL WELLTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, in the VDD well
XWTN TAPN CALB WELLTN WELLTN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XWTP
XWUN VDD CAL WELLTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XWUP
.ends cal_switch
