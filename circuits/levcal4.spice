* levcal4 flash ADC macro top
.subckt levcal4 VDD VSS INP INN VRT VRB CLK CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14
+ CLKDIV D0 D1 D2 D3

* input termination and reference ladder
Xterm INP INN VRT VRB VSS termination
Xladder VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS ladder

* bias and trim reference
Xbias VDD VSS NBIAS bias
Xtrimref VDD VSS VRT VRB NBIAS NREF trim_ref

* sample clock
Xclock CLK CKL1 CKL2 CKL3 CKL4 CKL5 CKL6 CKL7 CKL8 CKL9 CKL10 CKL11 CKL12 CKL13 CKL14 CKL15 CKE VDD VSS clock_tree

* calibration mode buffer
* two inverters give both polarities to the fifteen cal switches
Xcalinv CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_4
Xcalbuf CALB VSS VSS VDD VDD CALI sky130_fd_sc_hd__inv_4

* comparators
Xarray INP INN CALI CALB NREF NBIAS VDD VSS
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ CKL1 CKL2 CKL3 CKL4 CKL5 CKL6 CKL7 CKL8 CKL9 CKL10 CKL11 CKL12 CKL13 CKL14 CKL15
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14
+ TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29
+ TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44
+ TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 comparator_array

* encoder
Xenc CKE Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 D0 D1 D2 D3 CLKDIV VDD VSS encoder
.ends levcal4
