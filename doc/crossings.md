# Corner crossings

The sign-off corners hold process, supply, temperature and the passives together: tt, ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low). The ranges of the specification also allow corners in between, where one effect no longer covers another. We ran each block's shortest testbench once at those crossings, outside CI, from the configuration runs/crossings.toml. It includes the sign-off configuration, signoff/levcal4.toml, with its benches and rows, and adds five corners of its own.

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors | What it crosses |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low | fast and hot at the low supply |
| ss_cold_rc_low | ss | 1.62 | -40 | low | slow transistors against fast passives |
| ff_hot_rc_high | ff | 1.98 | 85 | high | fast transistors against slow passives |
| sf | sf | 1.8 | 25 | typical | skewed process, latch, clock tree and encoder only |
| fs | fs | 1.8 | 25 | typical | skewed process, latch, clock tree and encoder only |

At ff_hot_1v62 the resistors are low. The preamplifier tails come from a constant-gm bias, so their drop scales as 1/(µR), and low resistors leave the least headroom at 1.62 V. The chain gain is also lowest with low resistors (28.5 dB at ff_hot against 31.1 dB at ff_hot_rc_high). This is the case that the design review worked through for the DDA and the first preamplifier.

## Running

```
make crossings JOBS=1
make crossings CROSSINGS="resolve memory clock_tree converter" CROSSING_CORNERS=sf,fs JOBS=2
```

The first line runs the benches of every block at the three crossings of supply and passives, one bench after the other, each into build/signoff/cx_BENCH.CORNERS. `make crossings` prints the CPU time of each bench over its corners (user and system time of `signoff sim` and its ngspice runs). A missed row does not stop the benches after it, but the target then fails. signoff sim takes at least two mismatch samples, so the calibrate bench runs two samples a corner where one would do.

The crossings were run twice, input_ac, cal_settle and calibrate_1010 once more after a later change (below), and trim, trim_ref_ac, trim_ref_op and startup once more after the trim DAC got its own unit bias (see "trim_step at ff_hot_1v62, mended"). The first pass ran on the first cut (calibration switch on the reference side, the first preamplifier) and found two misses and one stop, described under "Misses and mends" below. The table gives the second pass, on the design as it now stands (switch on the signal gates, preamplifier with narrow loads), for every bench that the two changes can move. The bias, the trim reference and the clock tree did not change, so their figures come from the first pass. Each line names its command. Several of these ran at low priority beside the CI run, so their CPU is an upper bound.

| Bench | Corners | Command |
|---|---|---|
| startup, trim_ref_ac, trim_ref_op | the three crossings | `make crossings CROSSINGS="startup trim_ref_ac trim_ref_op" JOBS=1` (first pass) |
| clock_tree | the five crossings | `make crossings CROSSINGS=clock_tree JOBS=1`, and the same with `CROSSING_CORNERS=sf,fs` (first pass) |
| input_ac, cal_settle | the three crossings | `make crossings CROSSINGS="input_ac cal_settle" JOBS=3` |
| chain_ac, resolve, memory | the three crossings | `make crossings CROSSINGS="chain_ac resolve memory" JOBS=3` |
| dda_range | the three crossings | `make crossings CROSSINGS=dda_range JOBS=3` |
| resolve, memory | sf, fs | `make crossings CROSSINGS="resolve memory" CROSSING_CORNERS=sf,fs JOBS=2` |
| trim | the three crossings | `make crossings CROSSINGS=trim CROSSING_CORNERS=ff_hot_1v62 JOBS=1`, and the same with `CROSSING_CORNERS=ss_cold_rc_low,ff_hot_rc_high` (second pass) |
| trim (unit bias) | the three crossings | `signoff sim -j 1 runs/crossings.toml trim --corner ff_hot_1v62 --out build/signoff/trimfix_cx1`, and the same with ss_cold_rc_low (trimfix_cx2) and ff_hot_rc_high (trimfix_cx3) |
| trim_ref_ac, trim_ref_op, startup (unit bias) | the three crossings and the sign-off corners | `signoff sim -j 1 runs/crossings.toml BENCH --corner tt,ss_cold,ff_hot,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high --out build/signoff/trimfix_after_BENCH`, one bench at a time |
| calibrate | the three crossings, two samples | `make crossings CROSSINGS=calibrate JOBS=3` |
| converter | sf, fs, ff_hot_1v62 | `make crossings CROSSINGS=converter CROSSING_CORNERS=sf,fs,ff_hot_1v62 JOBS=3` |
| input_ac, cal_settle (third pass) | the three crossings | `make crossings CROSSINGS="input_ac cal_settle" JOBS=3` |
| calibrate_1010 | the three crossings | `make crossings CROSSINGS=calibrate_1010 JOBS=3` |

## The drawn comparator

After the comparator was drawn, the benches that hold its extracted netlist to the specification, and the trim bench, ran once more at the three crossings on the layout of the CI run (`make crossings CROSSINGS="chain_ac resolve" JOBS=3`, and `make crossings CROSSINGS=trim CROSSING_CORNERS=ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high JOBS=1` at low priority beside the CI run, 1,871 CPU-s for the three). Every row is met.

| Bench | Row and limit | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| chain_ac | chain_gain ≥ 26 dB | 26.85 | 29.57 | 31.79 |
| | chain_bandwidth ≥ 500 MHz | 1070 | 1131 | 1045 |
| | chain_peaking ≤ 1 dB | 0 | 0 | 0.089 |
| resolve | resolve_time ≤ 0.9 ns (stretch 0.55) | 0.462 | 0.666 | 0.356 |
| trim | trim_step 2 to 3 mV | 2.67 to 2.71 | 2.61 to 2.65 | 2.38 to 2.43 |
| | trim_range ≥ 4 sigma | 5.57 to 6.06 | 6.01 to 6.80 | 5.37 to 5.84 |

The stretch decision time (0.55 ns) is missed at ss_cold_rc_low, as at ss_cold. The tables below are from the schematic comparator before it was drawn.

## Results

CPU is the sum over the corners of the run.

| Block | Bench | Row and limit | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high | sf | fs | Result | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| input path | input_ac | input_bandwidth ≥ 2 GHz | 8.07 | 3.32 | 8.41 | | | met | 43 |
| | | input_delay_spread ≤ 5 ps | 13.3 | 18.5 | 12.9 | | | missed, as at every sign-off corner | |
| bias | startup | bias_startup ≤ 2000 ns | 242.5 | 812.5 | 222.5 | | | met | 21 |
| trim reference | trim_ref_ac | trim_reference_stability ≥ 60° | 83.6 | 82.3 | 81.9 | | | met | 28 (six corners) |
| trim reference | trim_ref_op | trim_ref_saturation ≥ 50 mV | 106.8 | 92.6 | 149.5 | | | met | 4 |
| DDA | dda_range | dda_linear_range ≥ 0.8 | 0.814 to 0.835 | 0.826 to 0.838 | 0.821 to 0.836 | | | met | 26 |
| preamplifiers | chain_ac | chain_gain ≥ 26 dB | 26.88 | 29.68 | 31.63 | | | met, 0.88 dB to spare | 6 |
| | | chain_bandwidth ≥ 500 MHz | 1166 | 1159 | 1080 | | | met | |
| | | chain_peaking ≤ 1 dB | 0 | 0 | 0 | | | met | |
| latch | resolve | resolve_time ≤ 0.9 ns (stretch 0.55) | 0.350 | 0.497 | 0.270 | 0.352 | 0.340 | met, stretch met | 37 and 25 |
| latch | memory | latch_memory ≤ 0.625 mV | 0.0005 | 0.10 | 0.0008 | 0.0006 | 0.10 | met | 363 and 216 |
| trim DAC | trim | trim_step 2 to 3 mV | 2.63 to 2.69 | 2.48 to 2.57 | 2.38 to 2.42 | | | met | 129, 154 and 151 |
| | | trim_range ≥ 4 sigma | 5.07 to 5.57 | 5.57 to 5.69 | 5.05 to 5.28 | | | met | |
| calibration switch | cal_settle | gate_settle_cal ≤ 80 ns | 0.716 at 10 ps | 1.480 | 0.642 | | | met, see below | 111 |
| | | gate_settle_done ≤ 80 ns | 1.088 at 10 ps | 1.222 | 1.604 | | | met, see below | |
| clock tree | clock_tree | latch_clock_skew ≤ 5 ps | 0.924 | 0.902 | 0.954 | 0.911 | 0.905 | met | 191 and 139 |
| | | therm_hold_window ≥ 100 ps | 352.7 | 534.0 | 263.2 | 329.3 | 360.8 | met | |
| calibration | calibrate | calibration ≤ 1 step, samples 1 and 2 | 0.11 to 0.48 | 0.25 to 0.37 | 0.40 to 0.43 | | | met | 1032 |
| calibration on a live line | calibrate_1010 | calibration_1010 ≤ 1 step, nominal comparator | 0.479 | 0.487 | 0.489 | | | met | 774 |
| encoder and whole macro | converter | converter_codes 16, converter_monotonic 0 | 16, 0 | | | 16, 0 | 16, 0 | met | 6970 |
| | | converter_hops 0, latch_decisions 0 | 0, 0 of 744 | | | 0, 0 of 744 | 0, 0 of 744 | met | |

A range is the spread over the points, comparators or ramps that the bench prints at that corner. The startup figure is that of the 1 µs supply ramp. The 100 µs ramp settled at once (0 ns) at every crossing, with the tail currents at 107 to 150 µA (preamplifier copy) and 64 to 96 µA (DDA copy). The converter's power came out 35.07 mW at ff_hot_1v62, 31.44 mW at sf and 32.35 mW at fs, where the power row does not apply. The calibrate bench ended at codes 12 and 13 (ff_hot_1v62), 12 and 12 (ss_cold_rc_low) and 11 and 11 (ff_hot_rc_high).

At ff_hot_1v62 the cal_settle deck stops at its sign-off step of 20 ps with "Timestep too small" at 131 ns, during the CAL-high phase at a latch clock edge, on every pass. On the second pass a copy at a 10 ps step and a copy with Gear integration both ran through and agreed (0.534 and 0.535 ns after CAL rises, 0.960 and 0.962 ns after it falls). The deck keeps 20 ps, which runs through at every sign-off corner.

The input_ac and cal_settle rows above come from the third pass, after the input switch's well ties to VDD were widened from 4 to 20 µm (`make crossings CROSSINGS="input_ac cal_settle" JOBS=3`). cal_settle again stopped at ff_hot_1v62, and a copy of that run folder's deck at a 10 ps step, run by hand under the same init, gave the figures in the table. The live-line calibration ran at the three crossings for the first time after that change (`make crossings CROSSINGS=calibrate_1010 JOBS=3`). At the bench's former 200 ps step it ended at codes 15, 16 and 15 (-1.44, +1.26 and -1.03 mV) at ff_hot_1v62, ss_cold_rc_low and ff_hot_rc_high; at its present 100 ps step (the convergence record, "After the 20 µm well ties"), which the table gives, at code 16 at all three (+1.46, +1.26 and +1.07 mV), as the idle line does at the sign-off corners. The other benches were not run again at the crossings for that change, which touches only the input switch's wells.

The trim DAC is judged by the trim bench, not by trim_map. Only the trim bench draws the 40 mismatch samples that give the pre-trim offset sigma, and trim_range is the range in units of that sigma at the same corner. trim_map runs one comparator array without mismatch and reads the move of threshold 15 for a code change, which checks the TRIM mapping rather than the step and range.

The encoder has no testbench of its own that decodes. The clock tree bench instantiates it but only times its first rank, so the converter is its shortest bench. The encoder's cells and wire loads hold no resistor or capacitor of the kit (its wire loads are plain capacitors), so ss_cold_rc_low and ff_hot_rc_high are the same corners for it as ss_cold and ff_hot, and the clock tree bench bears this out (the same skew and hold window within 0.01 ps). It was therefore run at sf, fs and ff_hot_1v62.

## Misses and mends

### latch_memory at ff_hot_rc_high, mended

On the first pass comparator 12's threshold right after one decision on a level 22 mV above it came out 1.0 mV higher than after a run of 0s (201.25 against 200.25 mV), against the 0.625 mV limit. A copy of the deck at half the time step gave the same thresholds. The DDA output at the latch edge was the same in both cases, while the third preamplifier's output was still about 40 mV low after the large swing, so the preamplifier chain had not recovered from overload when the latch fired. The preamplifier's narrow loads and shorter second-stage pair (the preamplifier failure notes) mend it, and the second pass reads 0.0008 mV there.

### trim_step at ff_hot_1v62, mended

On the second pass the trim step came out 3.05 to 3.08 mV for comparators 1, 8 and 15, against the 3 mV ceiling (3.20 to 3.23 mV on the first pass). At ff_hot, with the same process and temperature at 1.98 V, it was 2.63 to 2.66 mV. The DAC unit current was the same at both (1.64 against 1.66 µA in trim_ref_op), so the step rose because the gain in front of the DAC fell with the supply. The preamplifier tail current drops from 166 to 147 µA with the supply, as the bias failure notes describe for NBIAS, and the chain gain falls from 29.0 to 26.9 dB.

The supply moves that gain by about a fifth at every process corner, so the same cause pushed the step low at the other end of the supply. With the old DAC, ss at 1.98 V and -40 °C (res high) gave 1.90 to 1.93 mV in the trim bench, run by hand on the old netlist under the same header and init. The trim DAC now biases its units from a gate of its own, which follows the supply through a resistor ratio (the trim DAC failure notes give the circuit). The step spans 2.38 to 2.69 mV over the sign-off corners and the three crossings, and ss_cold at 1.98 V gives 2.38 to 2.43 mV (`signoff sim -j 1 signoff/levcal4.toml trim --corner ss_cold --at vdd=1.98 --out build/signoff/trimfix_ss_cold_1v98`).

### input_delay_spread, open

The spread of the mean path delay is missed at the crossings as it is at the sign-off corners. The cal_switch failure notes give its causes, and it stands in signoff/pending.

## Bench mends

Three benches assumed a nominal termination. Each drove the pins from 50 Ω sources at fixed open-circuit levels, while the termination is res_generic_po and moves with the resistor corner, so the pins sat up to 40 mV from where the bench meant them.

- dda_range measured at 394 mV instead of 375 mV at ff_hot_rc_high and read 0.794, a false miss. It now scales its sources from an operating point so that the pins sit at 1.45 and 1.05 V at every corner. At the sign-off corners its figures moved from 0.806 to 0.820 (ss_cold, which also had the pins beyond full scale) and from 0.854 to 0.845 (ff_hot, which had them short of it). The DDA failure notes give the runs.
- memory found no threshold in its coarse staircase at ss_cold_rc_low and ff_hot_rc_high, and the run stopped. It now centres the staircase from the source-to-pin ratio. At the sign-off corners its spread came out 0, 0.3 and 0 mV at tt, ss_cold and ff_hot (0.1, 0.3 and 0.1 mV before). The latch failure notes give the runs.
- trim could not place code 0 of comparator 1 inside its ramp at ss_cold_rc_low ("chain output does not cross zero in the sweep"), because the same termination shift moved the ramp by about 15 mV at comparators 1 and 15, and that seed's step was 3.2 mV. The ramp now spans ±96 mV around each code's nominal crossing instead of ±64 mV, which costs no time because the transient's step count is set by its largest step. The trim DAC failure notes give the runs.

All three mends keep their rows met at tt, ss_cold and ff_hot (`signoff sim -j 3 signoff/levcal4.toml dda_range --corner tt,ss_cold,ff_hot --out build/signoff/cx_dda_range.signoff`, `signoff sim -j 1 signoff/levcal4.toml memory --corner tt,ss_cold,ff_hot --out build/signoff/cx_memory.signoff`, `signoff sim -j 1 signoff/levcal4.toml trim --corner tt,ss_cold,ff_hot --out build/signoff/cx_trim.signoff`).

## Not run

After the trim DAC's unit bias change, trim, trim_ref_ac, trim_ref_op and startup ran again at the crossings. trim_ref_op and startup do not contain the DAC and gave the same figures as before. startup still loads NREF with 480 copies of the old unit, which is far more gate than the fifteen XBN devices that the DAC now puts there. calibrate, calibrate_1010 and the converter were not run again at the crossings, so their rows above are from the DAC before that change.

The reference ladder has no bench of its own, and its taps are read inside dda_range, trim and calibrate. The converter was not run at ss_cold_rc_low and ff_hot_rc_high, for the encoder reason above, and the whole macro's other blocks are covered there by their own benches.

Two benches still drive the pins from fixed open-circuit levels, as the three mended ones did. input_ac then sets INP about 20 mV away from 1.05 and 1.45 V at the resistor corners, which moves its bandwidth figures by a few percent. The converter's hop levels move the same way, so at res low code 15 lands about 7 mV past threshold 15 instead of 25 mV. The converter's post script reads the expected code from the pin voltages, so its judgement holds, but those hops are harder there than the bench intends.
