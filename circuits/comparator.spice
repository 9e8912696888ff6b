* levcal4 comparator: input switch, DDA, three preamplifiers, trim DAC, StrongARM, SR latch

* input stage, also the input AC bench's load on the line
.subckt comparator_input INP INN TAPP TAPN CAL CALB NREF GATEP GATEN OUTP OUTN VDD VSS
Xcal CAL CALB TAPP TAPN INP INN GATEP GATEN VDD VSS cal_switch
Xdda GATEP GATEN TAPP TAPN OUTP OUTN NREF VDD VSS dda
.ends comparator_input

.subckt comparator_core INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS
+ GATEP GATEN D1P D1N P1P P1N P2P P2N P3P P3N LP LN OUTB

* input switches and tap switches on the signal gates, reference gates on the taps, DDA
Xinput INP INN TAPP TAPN CAL CALB NREF GATEP GATEN D1P D1N VDD VSS comparator_input

* amplifier chain
Xpre1 D1P D1N P1P P1N NBIAS VDD VSS preamp
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL CALB P1P P1N NREF VDD VSS trim_dac
Xpre2 P1P P1N P2P P2N NBIAS VDD VSS preamp
Xpre3 P2P P2N P3P P3N NBIAS VDD VSS preamp

* decision
Xlatch CLK P3P P3N LP LN VDD VSS strongarm
Xhold LP LN OUT OUTB VDD VSS sr_latch
.ends comparator_core

* the drawn comparator
* Its inner nets are ports of the core only so that the converter's array can
* put wire estimates on them; the layout replaces this cell as it stands.
.subckt comparator INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS
Xcore INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS
+ GATEP GATEN D1P D1N P1P P1N P2P P2N P3P P3N LP LN OUTB comparator_core
.ends comparator
