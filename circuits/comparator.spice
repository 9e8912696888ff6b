* levcal4 comparator: input switch, DDA, three preamplifiers, trim DAC, StrongARM, SR latch

* input stage, also the input AC bench's load on the line
.subckt comparator_input INP INN TAPP TAPN CAL CALB NREF GATEP GATEN OUTP OUTN VDD VSS
Xcal CAL CALB TAPP TAPN INP INN GATEP GATEN VDD VSS cal_switch
Cgatep GATEP VSS 3f $ wire estimate
Cgaten GATEN VSS 3f $ wire estimate
Ctapp TAPP VSS 5f $ wire estimate
Ctapn TAPN VSS 5f $ wire estimate
Xdda GATEP GATEN TAPP TAPN OUTP OUTN NREF VDD VSS dda
Cd1p OUTP VSS 3f $ wire estimate
Cd1n OUTN VSS 3f $ wire estimate
.ends comparator_input

.subckt comparator INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS

* input switches and tap switches on the signal gates, reference gates on the taps, DDA
Xinput INP INN TAPP TAPN CAL CALB NREF GATEP GATEN D1P D1N VDD VSS comparator_input

* amplifier chain
Xpre1 D1P D1N P1P P1N NBIAS VDD VSS preamp
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL CALB P1P P1N NREF VDD VSS trim_dac
Cp1p P1P VSS 4f $ wire estimate, DAC included
Cp1n P1N VSS 4f $ wire estimate, DAC included
Xpre2 P1P P1N P2P P2N NBIAS VDD VSS preamp
Cp2p P2P VSS 3f $ wire estimate
Cp2n P2N VSS 3f $ wire estimate
Xpre3 P2P P2N P3P P3N NBIAS VDD VSS preamp
Cp3p P3P VSS 4f $ wire estimate
Cp3n P3N VSS 4f $ wire estimate

* decision
Xlatch CLK P3P P3N LP LN VDD VSS strongarm
Clp LP VSS 2f $ wire estimate
Cln LN VSS 2f $ wire estimate
Xhold LP LN OUT OUTB VDD VSS sr_latch
Coutb OUTB VSS 1f $ wire estimate
.ends comparator
