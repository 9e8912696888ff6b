levcal4 input path, termination to the DDA signal gates of the fifteen comparators
.include $ROOT/circuits/comparator.spice

* supply and bench reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* references and bias
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref
Cnbias nbias 0 150f $ wire estimate, 750 um run
Cnref nref 0 150f $ wire estimate, 750 um run

* normal operation, buffered as in the macro
Vcal cal_src 0 DC 0
Rcal cal_src cal 100
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4
Ccali cali 0 60f $ wire estimate, 750 um run
Ccalb calb 0 60f $ wire estimate, 750 um run

* AC current into comparator 1's signal gates, off until the held-gate run
Iheldp 0 gp1 DC 0 AC 0
Iheldn 0 gn1 DC 0 AC 0

* 50 ohm differential source into the termination, DC level set a run
Vinp inp_src 0 DC 1.25 AC 1
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 1 180
Rinn inn_src inn 50
Xterm inp inn vrt vrb 0 termination
Xline inp inn 0
+ inp_1 inp_2 inp_3 inp_4 inp_5 inp_6 inp_7 inp_9 inp_10 inp_11 inp_12 inp_13 inp_14 inp_15
+ inn_1 inn_2 inn_3 inn_4 inn_5 inn_6 inn_7 inn_9 inn_10 inn_11 inn_12 inn_13 inn_14 inn_15 input_line

* input stage with the wire estimates of its schematic
* The drawn comparator carries its own wiring, so these estimates sit here,
* where the input stage is simulated on its own.
.subckt input_stage INP INN TAPP TAPN CAL CALB NREF GATEP GATEN OUTP OUTN VDD VSS
Xinput INP INN TAPP TAPN CAL CALB NREF GATEP GATEN OUTP OUTN VDD VSS comparator_input
Cgatep GATEP VSS 3f $ wire estimate
Cgaten GATEN VSS 3f $ wire estimate
Ctapp TAPP VSS 5f $ wire estimate
Ctapn TAPN VSS 5f $ wire estimate
Coutp OUTP VSS 3f $ wire estimate
Coutn OUTN VSS 3f $ wire estimate
.ends input_stage

* comparator k: switch, DDA and preamplifier 1 as in the comparator, taps k and 16-k
Xin1 inp_1 inn_1 t1 t15 cali calb nref gp1 gn1 d1p d1n vdd 0 input_stage
Xpre1 d1p d1n p1p p1n nbias vdd 0 preamp
Cp1p p1p 0 4f $ wire estimate with the DAC load, as in the comparator
Cp1n p1n 0 4f
Xin2 inp_2 inn_2 t2 t14 cali calb nref gp2 gn2 d2p d2n vdd 0 input_stage
Xpre2 d2p d2n p2p p2n nbias vdd 0 preamp
Cp2p p2p 0 4f
Cp2n p2n 0 4f
Xin3 inp_3 inn_3 t3 t13 cali calb nref gp3 gn3 d3p d3n vdd 0 input_stage
Xpre3 d3p d3n p3p p3n nbias vdd 0 preamp
Cp3p p3p 0 4f
Cp3n p3n 0 4f
Xin4 inp_4 inn_4 t4 t12 cali calb nref gp4 gn4 d4p d4n vdd 0 input_stage
Xpre4 d4p d4n p4p p4n nbias vdd 0 preamp
Cp4p p4p 0 4f
Cp4n p4n 0 4f
Xin5 inp_5 inn_5 t5 t11 cali calb nref gp5 gn5 d5p d5n vdd 0 input_stage
Xpre5 d5p d5n p5p p5n nbias vdd 0 preamp
Cp5p p5p 0 4f
Cp5n p5n 0 4f
Xin6 inp_6 inn_6 t6 t10 cali calb nref gp6 gn6 d6p d6n vdd 0 input_stage
Xpre6 d6p d6n p6p p6n nbias vdd 0 preamp
Cp6p p6p 0 4f
Cp6n p6n 0 4f
Xin7 inp_7 inn_7 t7 t9 cali calb nref gp7 gn7 d7p d7n vdd 0 input_stage
Xpre7 d7p d7n p7p p7n nbias vdd 0 preamp
Cp7p p7p 0 4f
Cp7n p7n 0 4f
Xin8 inp inn t8 t8 cali calb nref gp8 gn8 d8p d8n vdd 0 input_stage
Xpre8 d8p d8n p8p p8n nbias vdd 0 preamp
Cp8p p8p 0 4f
Cp8n p8n 0 4f
Xin9 inp_9 inn_9 t9 t7 cali calb nref gp9 gn9 d9p d9n vdd 0 input_stage
Xpre9 d9p d9n p9p p9n nbias vdd 0 preamp
Cp9p p9p 0 4f
Cp9n p9n 0 4f
Xin10 inp_10 inn_10 t10 t6 cali calb nref gp10 gn10 d10p d10n vdd 0 input_stage
Xpre10 d10p d10n p10p p10n nbias vdd 0 preamp
Cp10p p10p 0 4f
Cp10n p10n 0 4f
Xin11 inp_11 inn_11 t11 t5 cali calb nref gp11 gn11 d11p d11n vdd 0 input_stage
Xpre11 d11p d11n p11p p11n nbias vdd 0 preamp
Cp11p p11p 0 4f
Cp11n p11n 0 4f
Xin12 inp_12 inn_12 t12 t4 cali calb nref gp12 gn12 d12p d12n vdd 0 input_stage
Xpre12 d12p d12n p12p p12n nbias vdd 0 preamp
Cp12p p12p 0 4f
Cp12n p12n 0 4f
Xin13 inp_13 inn_13 t13 t3 cali calb nref gp13 gn13 d13p d13n vdd 0 input_stage
Xpre13 d13p d13n p13p p13n nbias vdd 0 preamp
Cp13p p13p 0 4f
Cp13n p13n 0 4f
Xin14 inp_14 inn_14 t14 t2 cali calb nref gp14 gn14 d14p d14n vdd 0 input_stage
Xpre14 d14p d14n p14p p14n nbias vdd 0 preamp
Cp14p p14p 0 4f
Cp14n p14n 0 4f
Xin15 inp_15 inn_15 t15 t1 cali calb nref gp15 gn15 d15p d15n vdd 0 input_stage
Xpre15 d15p d15n p15p p15n nbias vdd 0 preamp
Cp15p p15p 0 4f
Cp15n p15n 0 4f

.csparam supply_level={vdd}

* Every operating point still takes gmin stepping, so we skip the direct
* attempt and step gmin by 3 rather than 10.
.options klu noopiter gminfactor=3

.control
save v(inp) v(inn) v(gp1) v(gn1) v(gp15) v(gn15)
+ v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9) v(gp10) v(gp11) v(gp12) v(gp13) v(gp14)
+ v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12) v(gn13) v(gn14)

* bandwidth at INP 1.05, 1.25 and 1.45 V, comparators 1 and 15 on both paths
* Every gate sees the same level here, and comparators 1 and 15 sit at the
* ends of the line behind the most wire. The source's open-circuit level is
* twice the pin's offset from 1.25 V.
foreach level 0.85 1.25 1.65
  alter Vinp dc = $level
  let other = 2.5 - $level
  alter Vinn dc = $&other
  ac dec 20 1e8 1e12
  foreach gate gp1 gn1 gp15 gn15
    if $gate = gp1
      let ratio_db = db(v(gp1) / v(inp))
    end
    if $gate = gn1
      let ratio_db = db(v(gn1) / v(inn))
    end
    if $gate = gp15
      let ratio_db = db(v(gp15) / v(inp))
    end
    if $gate = gn15
      let ratio_db = db(v(gn15) / v(inn))
    end
    let floor_db = ratio_db[0] - 3
    meas ac f3db when ratio_db = $&floor_db fall=1
    let bw_ghz = f3db / 1e9
    echo "bw_ghz = $&bw_ghz"
  end
end

* delay at each comparator's own crossing, phase delay at 250 MHz
* Vectors do not outlive their plot, so the means collect in a list.
set means = ( )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let offset = ($k - 8) * 0.05
  let level = 1.25 + offset
  alter Vinp dc = $&level
  let level = 1.25 - offset
  alter Vinn dc = $&level
  ac lin 1 250e6 250e6
  let ratio_p = v(gp$k) / v(inp)
  let ratio_n = v(gn$k) / v(inn)
  let delay_p_ps = -atan(imag(ratio_p) / real(ratio_p)) / (2 * pi * 250e6) * 1e12
  let delay_n_ps = -atan(imag(ratio_n) / real(ratio_n)) / (2 * pi * 250e6) * 1e12
  let mean_ps = (delay_p_ps + delay_n_ps) / 2
  echo "comparator $k: INP path $&delay_p_ps ps, INN path $&delay_n_ps ps, mean $&mean_ps ps"
  set means = ( $means $&mean_ps )
end
compose mean_ps values $means
let delay_spread_ps = vecmax(mean_ps) - vecmin(mean_ps)
echo "delay_spread_ps = $&delay_spread_ps"

* held gates with CAL high and the line idle: R*C of gate A on tap 1 and gate B on tap 15
alter Vcal dc = $&supply_level
alter Vinp dc = 1.25
alter Vinn dc = 1.25
alter Vinp ac = 0
alter Vinn ac = 0
alter Iheldp ac = 1
ac dec 20 1e7 1e12
let impedance = mag(v(gp1))
let held_resistance = impedance[0]
let floor = impedance[0] / sqrt(2)
meas ac f_held when impedance = $&floor fall=1
let held_rc_ns = 1e9 / (2 * pi * f_held)
echo "tap 1: held_rc_ns = $&held_rc_ns from $&held_resistance ohm"
alter Iheldp ac = 0
alter Iheldn ac = 1
ac dec 20 1e7 1e12
let impedance = mag(v(gn1))
let held_resistance = impedance[0]
let floor = impedance[0] / sqrt(2)
meas ac f_held when impedance = $&floor fall=1
let held_rc_ns = 1e9 / (2 * pi * f_held)
echo "tap 15: held_rc_ns = $&held_rc_ns from $&held_resistance ohm"
.endc
.end
