* input line: the INP and INN pair along the fifteen comparators
.subckt input_line INP INN VSS
+ INP_1 INP_2 INP_3 INP_4 INP_5 INP_6 INP_7 INP_9 INP_10 INP_11 INP_12 INP_13 INP_14 INP_15
+ INN_1 INN_2 INN_3 INN_4 INN_5 INN_6 INN_7 INN_9 INN_10 INN_11 INN_12 INN_13 INN_14 INN_15

* The pair runs on metal 3 with the pins at comparator 8, which sits on INP and
* INN directly. Each 50 um section is about 2.4 ohm and 10 fF.
RinP7 INP INP_7 2.4
RinP6 INP_7 INP_6 2.4
RinP5 INP_6 INP_5 2.4
RinP4 INP_5 INP_4 2.4
RinP3 INP_4 INP_3 2.4
RinP2 INP_3 INP_2 2.4
RinP1 INP_2 INP_1 2.4
RinP9 INP INP_9 2.4
RinP10 INP_9 INP_10 2.4
RinP11 INP_10 INP_11 2.4
RinP12 INP_11 INP_12 2.4
RinP13 INP_12 INP_13 2.4
RinP14 INP_13 INP_14 2.4
RinP15 INP_14 INP_15 2.4
CinP1 INP_1 VSS 10f
CinP2 INP_2 VSS 10f
CinP3 INP_3 VSS 10f
CinP4 INP_4 VSS 10f
CinP5 INP_5 VSS 10f
CinP6 INP_6 VSS 10f
CinP7 INP_7 VSS 10f
CinP8 INP VSS 10f
CinP9 INP_9 VSS 10f
CinP10 INP_10 VSS 10f
CinP11 INP_11 VSS 10f
CinP12 INP_12 VSS 10f
CinP13 INP_13 VSS 10f
CinP14 INP_14 VSS 10f
CinP15 INP_15 VSS 10f

RinN7 INN INN_7 2.4
RinN6 INN_7 INN_6 2.4
RinN5 INN_6 INN_5 2.4
RinN4 INN_5 INN_4 2.4
RinN3 INN_4 INN_3 2.4
RinN2 INN_3 INN_2 2.4
RinN1 INN_2 INN_1 2.4
RinN9 INN INN_9 2.4
RinN10 INN_9 INN_10 2.4
RinN11 INN_10 INN_11 2.4
RinN12 INN_11 INN_12 2.4
RinN13 INN_12 INN_13 2.4
RinN14 INN_13 INN_14 2.4
RinN15 INN_14 INN_15 2.4
CinN1 INN_1 VSS 10f
CinN2 INN_2 VSS 10f
CinN3 INN_3 VSS 10f
CinN4 INN_4 VSS 10f
CinN5 INN_5 VSS 10f
CinN6 INN_6 VSS 10f
CinN7 INN_7 VSS 10f
CinN8 INN VSS 10f
CinN9 INN_9 VSS 10f
CinN10 INN_10 VSS 10f
CinN11 INN_11 VSS 10f
CinN12 INN_12 VSS 10f
CinN13 INN_13 VSS 10f
CinN14 INN_14 VSS 10f
CinN15 INN_15 VSS 10f
.ends input_line
