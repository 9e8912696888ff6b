# levcal4 datasheet

levcal4 digitises a ±400 mV differential input at 500 MS/s into a 4-bit Gray code. The input is terminated on the macro by 100 Ω, and its common mode is set to the ladder's mid-point. Fifteen comparators compare it with taps of a resistor ladder, and an encoder removes single bubbles and registers the Gray code three clock cycles after the sampling edge. Every comparator has a 5-bit offset trim, which the calibration logic levcal4_cal sets after each reset.

The figures on this page come from transistor-level simulation in ngspice with the sky130A models, from the converter's model fed by those simulations, and from the logic's own benches and flow. The comparator is drawn, and every bench that instantiates it simulates its extracted netlist (capacitance only), except the converter, the agreement bench, the TRIM-mapping bench and the DDA range bench, which run its schematic with the drawn wiring as loads. The other blocks are schematics with junction areas and estimated wire loads. Unless a figure names another run, it comes from the CI run of commit 33aa86d (`.ci/run`, `signoff run signoff/levcal4.toml`, 2026-12-21).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | ±400 mV differential, common mode 1.25 V from the termination |
| VRT, VRB | input | reference, 1.45 V and 1.05 V |
| CLK | input | 500 MS/s sample clock, CMOS, rising edge samples |
| CAL | input | opens every comparator's input switches and ties its signal gates to its own taps |
| TRIM[74:0] | input | comparator k (1 to 15) uses TRIM[5k-1:5k-5], offset binary, TRIM[5k-5] is its LSB |
| THERM[14:0] | output | first-rank decisions, comparator k on THERM[k-1] |
| CLKDIV | output | CLK/16 |
| D[3:0] | output | Gray code, three cycles after the sampling edge |

levcal4_cal (rtl/levcal4_cal.sv) has clk, rst_n (asynchronous assert), therm[14:0], clkdiv, cal, trim[74:0], done and cal_error with the same mapping.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 °C |
| Reference | VRT = 1.45 V, VRB = 1.05 V, low impedance |
| Input | ±400 mV differential full scale (50 mV LSB) from a 50 Ω source a side |
| Sample clock | 500 MS/s |
| Logic clock of levcal4_cal | up to 100 MHz, and CLK/16 or a submultiple of it |

The sign-off corners are tt (1.8 V, 25 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low). The blocks' shortest benches were also run at the crossings of these ranges (doc/crossings.md).

## Results

A range is the spread over comparators, samples or ramps at that corner, and the margin is taken at the worst corner. Rows without a figure at ss_cold and ff_hot are held at tt only, as the specification states them (power, agreement) or because no analog corner bears on them (logic, flow, wiring of the TRIM map). The model takes its parameters from simulations at the same corner (below). The flow and the encoder timing judge the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty with a 5% derate.

| Row | Limit | tt | ss_cold | ff_hot | Source | Worst margin |
|---|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.5 | 32.1 | 29.0 | extracted | 3.01 dB at ff_hot |
| chain_bandwidth (MHz) | ≥ 500 | 1067 | 900 | 1210 | extracted | 400 MHz at ss_cold |
| chain_peaking (dB) | ≤ 1 | 0.020 | 0.024 | 0 | extracted | 0.976 dB at ss_cold |
| resolve_time (ns) | ≤ 0.9 | 0.453 | 0.667 | 0.356 | extracted | 0.233 ns at ss_cold |
| resolve_time_800msps (ns) | ≤ 0.55 | 0.453 | 0.667 | 0.356 | extracted | missed by 0.117 ns at ss_cold (stretch) |
| trim_step (mV), mid-scale step (codes 15 to 17), mean of 40 samples | 2 to 3 | 2.54 to 2.58 | 2.57 to 2.61 | 2.61 to 2.64 | extracted | 0.357 mV at ff_hot, of the mid-scale mean |
| trim_range (sigma) | ≥ 4 | 5.73 to 6.34 | 6.25 to 7.18 | 5.49 to 5.91 | extracted | 1.49 sigma at ff_hot |
| calibration (steps), 3 samples | ≤ 1 | 0.090 to 0.498 | 0.218 to 0.508 | 0.026 to 0.371 | extracted | 0.492 steps at ss_cold |
| bias_startup (ns), 1 µs and 100 µs ramps | ≤ 2000 | 512, 0 | 1072, 0 | 268, 0 | schematic | 928 ns at ss_cold |
| trim_reference_stability (deg) | ≥ 60 | 82.4 | 81.4 | 83.0 | schematic | 21.4 deg at ss_cold |
| converter_codes_tt, converter_codes | ≥ 16 | 16 | 16 | 16 | schematic, drawn wiring | met |
| converter_monotonic_tt, converter_monotonic | ≤ 0 | 0 | 0 | 0 | schematic, drawn wiring | met |
| power (mW), termination current excluded | ≤ 40 at tt | 32.8 | 22.0 | 50.3 | schematic, drawn wiring | 7.2 mW at tt |
| yield (%), 200 instances | ≥ 95 | 100 | 100 | 100 | model | 5% at every corner (row at ss_cold) |
| sndr (dB), lowest of 200 instances | ≥ 23 | 24.09 | 24.13 | 23.95 | model | 0.95 dB at ff_hot |
| sndr_stretch (dB) | ≥ 24.5 | 24.09 | 24.13 | 23.95 | model | missed by 0.55 dB at ff_hot (stretch) |
| model_agreement (mV) | ≤ 5 | 2.50 |  |  | model against schematic | 2.50 mV |
| logic_bench, failed checks | ≤ 0 | 0 |  |  | RTL, Icarus | met |
| logic_reset, unknown outputs | ≤ 0 | 0 |  |  | RTL, Icarus | met |
| flow_setup_slack (ns), both Liberty corners | ≥ 0 | 2.69 |  |  | routed, OpenROAD | 2.69 ns |
| flow_hold_slack (ns), both Liberty corners | ≥ 0 | 0.123 |  |  | routed, OpenROAD | 0.123 ns |
| flow_route_violations | ≤ 0 | 0 |  |  | routed, OpenROAD | met |
| calibration_1010 (steps) | ≤ 1 | 0.499 | 0.438 | 0.485 | extracted | 0.500 steps at tt |
| calibration_pam4 (steps) | ≤ 1 | 0.499 |  |  | extracted | 0.500 steps |
| converter_hops, 24 code hops | ≤ 0 | 0 | 0 | 0 | schematic, drawn wiring | met |
| latch_decisions, comparators 1, 8, 12 to 15 | ≤ 0 | 0 of 743 | 0 of 743 | **1 of 744** | schematic, drawn wiring | **missed by 1 at ff_hot, open** |
| latch_memory (mV) | ≤ 0.625 | 0.199 | 0.001 | 0.199 | extracted | 0.426 mV at ff_hot |
| input_bandwidth (GHz) | ≥ 2 | 6.53 to 11.3 | 2.91 to 11.2 | 8.96 to 11.7 | schematic | 0.908 GHz at ss_cold |
| input_delay_spread (ps) | ≤ 5 | 13.2 | 19.5 | 12.0 | schematic | **missed by 14.5 ps at ss_cold, open** |
| trim_map_target (mV) | 30 to 45 | 41.1 |  |  | schematic, drawn wiring | 3.92 mV |
| trim_map_others (mV) | ≤ 1.25 | 0.055 |  |  | schematic, drawn wiring | 1.20 mV |
| dda_linear_range | ≥ 0.8 | 0.833 to 0.839 | 0.815 to 0.819 | 0.844 to 0.849 | schematic, drawn wiring | 0.015 at ss_cold |
| bias_startup_current (uA) | ≥ 50 | 109 | 70.8 | 170 | schematic | 20.8 uA at ss_cold |
| reference_startup_current (uA) | ≥ 40 | 77.7 | 72.3 | 85.9 | schematic | 32.3 uA at ss_cold |
| trim_ref_saturation (mV) | ≥ 50 | 142 | 112 | 86.6 | schematic | 36.6 mV at ff_hot |
| latch_clock_skew (ps) | ≤ 5 | 0.898 | 0.899 | 0.976 | schematic | 4.02 ps at ff_hot |
| therm_hold_window (ps) | ≥ 100 | 352 | 551 | 271 | schematic | 171 ps at ff_hot |
| gate_settle_cal (ns) | ≤ 80 | 1.04 | 1.81 | 0.752 | extracted | 78.2 ns at ss_cold |
| gate_settle_done (ns) | ≤ 80 | 1.30 | 0.882 | 1.40 | extracted | 78.6 ns at ff_hot |
| encoder_setup_slack (ns), each rank and the divider, ss_n40C_1v60 | ≥ 0.2 | 0.206 to 0.487 | | | encoder netlist, OpenSTA | 0.006 ns (divider) |
| encoder_hold_slack (ns), both Liberty corners | ≥ 0 | 0.228 | | | encoder netlist, OpenSTA | 0.228 ns |

Two rows are open. The mean input-path delay of the comparators at their own crossings spreads by 12 to 19.5 ps against 5 ps (see Use), and at ff_hot one latch decision of 744 came while the chain output was still crossing zero, 1.1 ns after a full-scale hop. That decision and its code were right, but the converter on fifteen drawn comparators outside CI reads 3 of its 24 hop codes one code off at ff_hot, where the low termination resistance puts those hops 8 to 15 mV from a threshold. The chain of the drawn comparator crosses zero 1.12 ns after that hop at ff_hot (`make hop`), about when the latch samples.

The planted faults of the sign-off run were all caught: the trim DAC's upper bits swapped (trim_map_target 62.2 mV), a DDA degeneration resistor a tenth of its length (dda_linear_range 0.014 at ss_cold), a ladder segment drawn a tenth of its width (yield 0% at ss_cold), the search's pegged-code check reading the trial code (2 failed checks in the logic bench), and the StrongARM's inputs crossed in the layout (LVS, in signoff/comparator.toml).

## Offset, trim and power

| Corner | Pre-trim offset sigma, comparators 1, 8, 15 (mV) | Mid-scale trim step, mean of 40 seeds (mV) | Local step around calibrated codes (mV) | Power (mW) |
|---|---|---|---|---|
| tt | 6.55, 7.31, 6.76 | 2.54 to 2.58 | 2.47 to 2.70 | 32.8 |
| ss_cold | 6.29, 7.30, 6.63 | 2.57 to 2.61 | 2.46 to 2.78 | 22.0 |
| ff_hot | 7.05, 7.64, 7.15 | 2.61 to 2.64 | 2.56 to 2.74 | 50.3 |

The offset sigma and the trim step come from the trim bench (40 mismatch seeds of the drawn comparator at each position). Its step is half the change of threshold from code 15 to code 17, averaged over the 40 seeds. This is the mean step at mid-scale, not the step of every comparator or of every code. The local step is the change of threshold between the calibrated code and its neighbours for the three calibrate samples, so it shows how even the DAC is where the search ends. Power is the supply's average over the converter's ramp at 500 MS/s, termination current excluded. The specification holds it at tt only. At ff_hot the supply is 1.98 V and the preamplifier tails carry about half as much again as at tt (bias_startup_current), and the macro draws 50.3 mW.

## Calibration sequence

| Phase | Logic cycles | Ends at cycle |
|---|---|---|
| reset synchronizer, clock check (CLKDIV must toggle) | 11 | |
| bias wait | 256 | |
| CAL rises, taps settle | 8 | 268 (CAL rises) |
| each comparator: 5 bits of 4 settling cycles, 7 votes and a decision, then the next comparator | 61 | |
| fifteen comparators | 915 | |
| CAL falls, line settles, DONE rises | 8 | 1199 (DONE rises) |

The cycle counts are those of the logic bench's good case (CAL rose at cycle 268 and DONE at cycle 1199 after the release of rst_n), 12.0 µs with a 100 MHz logic clock. The logic bench also runs the sequence with logic clocks of 31.25 and 15.625 MHz in step with CLKDIV, with CLKDIV held high and low, with THERM stuck at 0 and at 1, with a 45 mV offset on one comparator and with a reset in the middle of a search. A stopped clock or a search that ends at code 0 or 31 raises CAL_ERROR, and DONE rises in every case.

## Model

The model (model/levcal4_model.py) holds comparator k's threshold as (k-8)·50 mV plus its offset plus (c-15.5) trim steps. It calibrates each instance with levcal4_cal's search, 5 bits from code 16 with 7 votes a bit, where every vote sees the estimated input-referred noise and the DAC's centring unit lowers the threshold by half a step. After the search it adds what calibration cannot see: the ladder's mismatch, the change of offset between calibration and normal operation, and the latch memory. For SNDR it converts a coherent sine of exactly -1 dBFS at the pins (356.5 mV peak, 487 cycles in 1,024 samples, 237.8 MHz) with each comparator's gain at that frequency, its input-path delay as a time shift, and the noise on every conversion.

The model bench simulates everything the model takes at the corner it runs in, on the drawn comparator and the other blocks' schematics, and draws 200 instances from it.

| Parameter | tt | ss_cold | ff_hot | Simulated on |
|---|---|---|---|---|
| offset sigma, pooled over 42 samples (mV) | 7.82 | 7.34 | 8.66 | comparators 1, 8, 15, fourteen seeds |
| mid-scale trim step, codes 15 to 17 (mV) | 2.56 | 2.61 | 2.62 | comparators 1, 8, 15 without mismatch, mean of the three |
| input-referred noise, estimate (µV rms) | 1081 | 907 | 1227 | .noise of comparator 8's chain |
| ladder mismatch sigma (mV) | 0.171 | 0.176 | 0.166 | 200 seeded ladders |
| calibration-to-normal change, largest mean and pooled sigma (mV) | 0.075, 0.077 | 0.075, 0.146 | 0.060, 0.064 | the offset samples in both modes |
| latch memory spread (mV) | 0.099 | 0.001 | 0.099 | comparator 12 |
| input-path delay spread (ps) | 13.2 | 19.5 | 12.1 | the fifteen input stages on the line |
| gain at 237.8 MHz over DC | 1.001 | 1.002 | 0.993 | comparator 8's chain |
| largest threshold error after calibration (mV) | 2.59 | 2.41 | 2.80 | of 3,000 comparators |
| SNDR, nominal instance and median (dB) | 24.14, 24.23 | 24.16, 24.24 | 23.97, 24.02 | |

The model gives every comparator of every instance that one mid-scale step at every code, so its largest threshold error after calibration leaves out the spread of the step over codes and over mismatch.

The noise is an estimate: ngspice's devices make no noise in a transient and it has no periodic noise analysis, so the bench integrates the chain's output noise from .noise from 1 MHz to 20 GHz and divides it by the DC gain. It lies above the plan's 1 mV budget at tt and ff_hot, and both model rows hold with it. The model's pooled offset sigma lies above the trim bench's 40-seed figures by up to about a fifth, within the scatter of 14 samples a position, which errs on the side of a wider spread.

An ideal 4-bit quantizer gives 24.29 dB on the same sine, so the stretch SNDR of 24.5 dB asks more than an ideal quantizer gives at exactly -1 dBFS, and only errors that happen to help can reach it. The model's nominal instance gives 23.97 to 24.16 dB, 0.1 to 0.3 dB below the ideal quantizer.

The agreement bench checks the model against the whole macro at tt: with trim codes from 8 to 24, the input steps 2.5 mV at a time through six levels around each modelled transition, and the transitions are read from D. The largest error was 2.50 mV against 5 mV, and the finer-step run read the same codes (doc/convergence.md). A transistor sine of the whole nominal macro (outside CI, doc/sndr_check.md) gave 24.69, 24.75 and 24.96 dB at tt, ss_cold and ff_hot against the model's 24.41, 24.40 and 24.18 dB on the same sine and pin amplitude, within 0.5 dB at tt and ss_cold, where the check is asked for, and 0.78 dB apart at ff_hot. The transistors never read codes 0 and 15 on that sine, which the model does, so the outer comparators' recovery from limiting is a term that the model does not carry, and the model's SNDR errs low.

## How it works

### Signal path

The two 50 Ω termination resistors (res_generic_po, 10/10.3 µm) meet at a centre tap that a 20 kΩ res_high_po divider holds at (VRT+VRB)/2. With the reference at 1.45 and 1.05 V the input common mode is 1.25 V. The input pair runs along the fifteen comparators on metal 3 and enters at comparator 8. Each comparator's signal gates hang on it through that comparator's input switch, and the bandwidth from the pins to the signal gates of comparators 1 and 15 is at least 2.6 GHz at every corner (6.1 GHz at tt).

The ladder has sixteen res_high_po segments of about 50 Ω, so it draws about 0.5 mA from the reference, and every tap carries a 0.5 pF MIM capacitor against latch kickback. Comparator k compares INP-INN with tap k minus tap 16-k, which is (k-8)·50 mV.

### Comparator

Each comparator is a differential-difference amplifier (DDA), three second-order preamplifiers with active feedback, a StrongARM latch and an SR latch. This is the structure of the reference paper (14 GSps Four-Bit Noninterleaved Data Converter Pair in 90 nm CMOS With Built-In Eye Diagram Testability, Section II-A), scaled to 500 MS/s in SKY130.

The DDA has two source-degenerated NMOS pairs, INP against REFP and INN against REFN, whose drain currents add in 2.7 kΩ res_high_po loads. Its tails mirror NREF, so the tail current times any res_high_po resistor is a fixed share of VRT-VRB, and the linear range holds over corners. Its gain is about 0.9. Its pairs are drawn in 6 µm fingers and its tails in 9.5 µm fingers. The sky130 models are binned on the width of one finger, so the schematic states every finger count, and the layout keeps fingers wide enough that the drawn devices behave as designed.

Each preamplifier is a two-stage differential amplifier with a feedback pair from the output back to the first stage's loads. With equal time constants and gm2·gmf·RL1·RL2 = 1 the damping is 1/√2, and the whole chain from the DDA input reaches about 1.1 GHz at tt. The 5.1 kΩ loads are narrow res_high_po strips (0.69 µm) and the second-stage pair is short (3/0.35 µm), which keeps the capacitance of the internal nodes low. A full-scale input step drives every stage to its full swing, and the chain must come back from it within a clock period, so its recovery sets the settling after a code hop more than its small-signal bandwidth does. The tails mirror NBIAS from a constant-gm reference whose resistor is also res_high_po, which keeps gm·R and so the gain steady over corners.

The StrongARM latch samples the third preamplifier on the rising edge of CLK. Its two regenerative nodes drive equal inverters, and those drive a NOR SR latch that holds the decision while CLK is low. The inverters keep the load on the two nodes equal whatever the latch holds. Each regenerative node carries about 8 fF of drawn wiring, so the latch's devices are twice the size of the first design, which keeps a decision 0.05 mV from the threshold resolved within the cycle at ss_cold.

The trim DAC steers five binary-weighted NMOS currents (1 to 16 units of about 1.5 µA) between the first preamplifier's two output nodes. Code c gives (2c-31) units, so a higher code raises the threshold, and code 16 sits half a step above zero. The units mirror a local diode of six units whose source is lifted about 60 mV by a resistor ratio of the supply. The gain in front of the DAC rises by about a fifth from 1.62 to 1.98 V, and the lift makes the unit current rise with it, which holds the mid-scale step between 2.38 and 2.71 mV over the corners and the crossings of supply, temperature and passives (trim bench on the drawn comparator in the CI run and in `make crossings CROSSINGS=trim CROSSING_CORNERS=ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high`). The step grows towards codes 0 and 31, where the stages in front of the DAC work off balance, and it varies from sample to sample with mismatch (the threshold against trim code for 40 seeds, under Plots).

Each DAC also has a centring unit, one more unit source of the LSB size and so worth half a step. While CAL is high it draws its current from the first preamplifier's negative output, which lowers the threshold by half a step, and while CAL is low it runs into VDD and has no differential effect. The search keeps the largest code whose threshold in CAL mode lies below zero, so after CAL falls the threshold lies within half a step of zero on either side. For example, a comparator whose CAL-mode threshold at code 13 is -1.2 mV ends at code 13 and sits at +0.05 mV in normal operation with a 2.5 mV step.

The calibration switch sits on the DDA's signal gates, and the reference gates are wired to taps k and 16-k. With CAL low, an input switch joins each signal gate to its line. It is an 80/0.15 µm PMOS beside a 10/0.15 µm NMOS, and the PMOS has an n-well of its own that a small PMOS ties to the line side, so the device has no body effect at 1.05 V. With CAL high the input switches open, their wells go to VDD through a 20 µm PMOS so that their junctions do not couple the line onto the held gates, and tap switches (a 20 µm PMOS in a switched well beside a 4 µm NMOS) tie the signal gate of pair A to tap k and that of pair B to tap 16-k. Each pair then sees one tap on both gates, and the latch output is the sign of the offset plus the trim whatever the line carries. The held gate settles to its tap with an R·C of 0.12 ns at tap 1 at ss_cold.

### Bias and trim reference

The constant-gm reference sets NBIAS for the 45 preamplifier tails (about 100 µA each at tt). Its start-up circuit kicks the core from any supply ramp and turns off once the core runs. The trim reference forces VRT-VRB across a 20 kΩ res_high_po resistor with an OTA that drives the gate of the common-source NMOS sinking that current. The DDA tails and the bias of each trim DAC mirror that gate (NREF), whose 2 pF MIM capacitor sets the loop's dominant pole.

### Clock and encoder

One clkbuf_16 drives the encoder flops and another a spine along the comparators, with a clkbuf_8 for each latch, so the latch clocks arrive within 1 ps of each other. The encoder clock leaves one stage earlier, so the THERM flops sample before the latches change. The encoder's first rank registers the fifteen decisions (THERM), the second takes the majority of each decision and its two neighbours with NAND-NAND logic, and the third registers the Gray code. A 4-bit counter gives CLKDIV = CLK/16.

### Calibration

After reset levcal4_cal checks that CLKDIV runs, waits for the bias, raises CAL and waits 80 ns for the signal gates to settle on their taps. For each comparator in turn it runs a 5-bit successive-approximation search from code 16, with 4 settling cycles and 7 votes a bit through a two-flop synchronizer. The centring unit in the DAC puts the result within half a step of zero. It then drops CAL, waits another 80 ns and raises DONE. A search that ends at code 0 or 31, or a stopped sample clock, raises CAL_ERROR. With the default parameters the sequence takes about 1,200 cycles, 12 µs at 100 MHz.

The stopped-clock check does not sample CLKDIV on the logic clock. CLKDIV clocks a flag flop that the logic clears, waits eight cycles for and reads through a synchronizer, which works for a logic clock at CLK/16 or any submultiple of it.

## Layout

The comparator is drawn by the klayout.db scripts in layout/ from the kit's layers, with its signal chain in a row (input switch, DDA, three preamplifiers, StrongARM, SR latch) and the trim DAC below the first two preamplifiers. The blocks use metal 2 and below. The comparator's own wiring runs on metal 3 and metal 4 over them, the differential pairs of the chain on short lines beside their blocks and the bias, tap, calibration and supply nets in a channel along the top edge. Every port is labelled on metal 3.

| Block | Matching |
|---|---|
| DDA | the four pair devices in one ABBA row with dummies, the four tails in a common-centroid row, both resistor pairs side by side with dummy strips |
| Preamplifier | input pair ABBA with dummies, second stage and feedback pairs mirrored, the four loads side by side with dummy strips |
| Trim DAC | 32 units and the six bias diodes in a 5 by 8 array inside a ring of dummy units, each bit's units on one centroid |
| StrongARM | two halves mirrored about the clock axis, equal wiring on the regenerative and integration nodes |
| Input switch | two mirrored halves, source and drain columns on li1 with a VSS shield over each gate, so an open switch couples 1.8 fF from the line to the held gate |

The drawn comparator measures 147.67 by 93.47 µm (13,802 µm², CELL.area_um2 of signoff's LVS check). It passes Magic's full DRC rules and the kit's KLayout deck, and netgen matches it to circuits/comparator.spice.

![The drawn comparator](comparator_layout.png)

The picture is written by `layout/picture.py` from the GDS that `layout/comparator.py` draws (`make picture`).

The macro is not drawn yet. An estimate of its area stacks the fifteen comparators at a 95 µm pitch, 1,425 µm in all, with the ladder and its MIM capacitors in a 40 µm strip on their left (each tap's 20 µm wide segment and 16 by 16 µm capacitor at its comparator) and the latch clock buffers and THERM flops in a 20 µm strip on their right. The termination, bias, trim reference, clock root, encoder and divider (about 1,400 µm² of standard cells) fit in a block of 208 by 80 µm below. That gives 208 µm by 1,505 µm, about 0.31 mm².

## Use

The input may carry data while CAL is high. A reset on a live link trims each comparator to its own offset, because the input switches are open and the signal gates sit on the comparator's own taps (the calibrate bench ends the nominal comparator within about half a trim step with a 1010 pattern on the line at every corner, and with random PAM4 symbols at tt). VRT and VRB must be 1.45 V and 1.05 V from a low-impedance reference.

The comparators do not see the input at the same instant. The mean of a comparator's INP and INN path delays at its own crossing varies by 13.2 ps over the fifteen comparators at tt and by 19.5 ps at ss_cold, longest at the ends of the input line, against the 5 ps that the design allows. About 12 ps of it comes from the comparators' places on the input line and the rest from the input PMOS near its threshold at 1.05 V, slow and cold. These figures come from the input stage's schematic with wire estimates. On a near-Nyquist input this moves the outer thresholds by several millivolts, so it is listed as open.

## Plots

The plots are written by `doc/plots.py` (`make plots`) from the run folders of the CI run of commit 33aa86d, and the layout picture from the GDS that `layout/comparator.py` draws.

![Converter transfer on the full-scale ramp at tt, schematic comparators with the drawn wiring as loads, every trim code at 16](converter_ramp.png)

![Chain response of the drawn comparator from its input to the latch input at the three corners](chain_ac.png)

![Comparator 8 resolving ±35 mV alternating each cycle, drawn comparator](resolve.png)

![Threshold of comparator 8 against its trim code for 40 mismatch seeds at tt, drawn comparator](trim_transfer.png)

![Threshold errors after calibration of the model's 200 instances at ss_cold](yield_histogram.png)

![Spectrum of the model's nominal instance and of its lowest-SNDR instance at ss_cold, -1 dBFS at 237.8 MHz](spectrum.png)
