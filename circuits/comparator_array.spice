* fifteen comparators on the input line, ladder taps and trim bus
.subckt comparator_array INP INN CAL CALB NREF NBIAS VDD VSS
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ CKL1 CKL2 CKL3 CKL4 CKL5 CKL6 CKL7 CKL8 CKL9 CKL10 CKL11 CKL12 CKL13 CKL14 CKL15
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* input distribution
Xline INP INN VSS
+ INP_1 INP_2 INP_3 INP_4 INP_5 INP_6 INP_7 INP_9 INP_10 INP_11 INP_12 INP_13 INP_14 INP_15
+ INN_1 INN_2 INN_3 INN_4 INN_5 INN_6 INN_7 INN_9 INN_10 INN_11 INN_12 INN_13 INN_14 INN_15 input_line

* bias and calibration lines
Cnbias NBIAS VSS 150f $ wire estimate, 750 um run
Cnref NREF VSS 150f $ wire estimate, 750 um run
Ccalwire CAL VSS 60f $ wire estimate, 750 um run
Ccalbwire CALB VSS 60f $ wire estimate, 750 um run

* comparator k: refp on tap k, refn on tap 16-k, TRIM[5k-1:5k-5]
Xcmp1 INP_1 INN_1 T1 T15 CAL CALB CKL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS Q1 VDD VSS comparator_estimated
Xcmp2 INP_2 INN_2 T2 T14 CAL CALB CKL2 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 NREF NBIAS Q2 VDD VSS comparator_estimated
Xcmp3 INP_3 INN_3 T3 T13 CAL CALB CKL3 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 NREF NBIAS Q3 VDD VSS comparator_estimated
Xcmp4 INP_4 INN_4 T4 T12 CAL CALB CKL4 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 NREF NBIAS Q4 VDD VSS comparator_estimated
Xcmp5 INP_5 INN_5 T5 T11 CAL CALB CKL5 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 NREF NBIAS Q5 VDD VSS comparator_estimated
Xcmp6 INP_6 INN_6 T6 T10 CAL CALB CKL6 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 NREF NBIAS Q6 VDD VSS comparator_estimated
Xcmp7 INP_7 INN_7 T7 T9 CAL CALB CKL7 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 NREF NBIAS Q7 VDD VSS comparator_estimated
Xcmp8 INP INN T8 T8 CAL CALB CKL8 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 NREF NBIAS Q8 VDD VSS comparator_estimated
Xcmp9 INP_9 INN_9 T9 T7 CAL CALB CKL9 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 NREF NBIAS Q9 VDD VSS comparator_estimated
Xcmp10 INP_10 INN_10 T10 T6 CAL CALB CKL10 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 NREF NBIAS Q10 VDD VSS comparator_estimated
Xcmp11 INP_11 INN_11 T11 T5 CAL CALB CKL11 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 NREF NBIAS Q11 VDD VSS comparator_estimated
Xcmp12 INP_12 INN_12 T12 T4 CAL CALB CKL12 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 NREF NBIAS Q12 VDD VSS comparator_estimated
Xcmp13 INP_13 INN_13 T13 T3 CAL CALB CKL13 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 NREF NBIAS Q13 VDD VSS comparator_estimated
Xcmp14 INP_14 INN_14 T14 T2 CAL CALB CKL14 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 NREF NBIAS Q14 VDD VSS comparator_estimated
Xcmp15 INP_15 INN_15 T15 T1 CAL CALB CKL15 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 NREF NBIAS Q15 VDD VSS comparator_estimated
.ends comparator_array

* comparator schematic with the wiring of its drawn layout as loads
* The converter runs fifteen comparators on the schematic to stay within its CPU
* budget. Each inner net carries what the extraction of the drawn comparator gives
* it to the supplies and the static nets, plus twice its coupling to the other
* side of its pair, rounded. Coupling to nets that move with it is left out.
.subckt comparator_estimated INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS
Xcore INP INN TAPP TAPN CAL CALB CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NREF NBIAS OUT VDD VSS
+ GATEP GATEN D1P D1N P1P P1N P2P P2N P3P P3N LP LN OUTB comparator_core
Cgatep GATEP VSS 26f $ drawn wiring
Cgaten GATEN VSS 28f $ drawn wiring
Cd1p D1P VSS 15f $ drawn wiring
Cd1n D1N VSS 16f $ drawn wiring
Cp1p P1P VSS 13f $ drawn wiring
Cp1n P1N VSS 13f $ drawn wiring
Cp2p P2P VSS 8.5f $ drawn wiring
Cp2n P2N VSS 8f $ drawn wiring
Cp3p P3P VSS 8f $ drawn wiring
Cp3n P3N VSS 7f $ drawn wiring
Clp LP VSS 5f $ drawn wiring
Cln LN VSS 4f $ drawn wiring
Coutb OUTB VSS 4f $ drawn wiring
.ends comparator_estimated
