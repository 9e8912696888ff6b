# levcal4

levcal4 is a self-calibrating 4-bit, 500 MS/s flash ADC hard macro on SKY130 for the receive path of a multilevel serial link. It converts a ±400 mV differential input (50 mV LSB) into a registered Gray code. Fifteen comparators compare the input with a resistor ladder, and each carries a 5-bit current-steering offset trim that the calibration logic sets after every reset. The analog blocks are hand-written SPICE on nfet_01v8, pfet_01v8, res_generic_po, res_high_po and cap_mim_m3_1, the encoder is built from sky130_fd_sc_hd cells, and the calibration logic is SystemVerilog. The comparator is drawn by klayout.db scripts (layout/), passes Magic's DRC and netgen's LVS, and the benches that instantiate it simulate its extracted netlist.

```
 VRT ─┬─ res_high_po ladder, 16 × 25 mV ─┬─ VRB        taps T1..T15, MIM decoupled
      └──── R_cm ── CT ── R_cm ──────────┘
 INP ─┬─ 50 Ω ── CT ── 50 Ω ─┬─ INN                    (res_generic_po)
      ▼ input_line           ▼
 ┌──────────────────────── comparator k, k = 1..15 ──────────────────────────┐
 │ INP, INN ─► cal_switch ─► signal gates (CAL: gates to T(k), T(16-k))      │
 │ reference gates wired to TAPP = T(k), TAPN = T(16-k)                      │
 │ DDA ─► preamp ─► preamp ─► preamp ─► StrongARM ─► SR latch ─► Qk         │
 │          ▲ trim_dac, TRIM[5k-1:5k-5], half-step centring unit on CAL     │
 └───────────────────────────────────────────────────────────────────────────┘
 bias (constant gm) ─► NBIAS, preamplifier tails
 trim_ref ((VRT-VRB)/R_T) ─► NREF, DDA tails and each trim DAC's unit bias
 CLK ─► clock_tree ─► 15 latches, encoder flops
 Q1..Q15 ─► encoder (THERM, majority, Gray ranks; CLK/16) ─► THERM[14:0], D[3:0], CLKDIV
 THERM, CLKDIV ─► levcal4_cal ─► CAL, TRIM[74:0], DONE, CAL_ERROR
```

## Results

Every figure below comes from the CI run of `.ci/run` on a fresh clone of commit 83c18ce (`signoff run` of signoff/comparator.toml and signoff/levcal4.toml, 2026-12-21), run under `env -i` with only the standard system directories on PATH, an empty HOME and PDK_ROOT, where python3 is Debian's 3.13. signoff/comparator.toml ended SIGNOFF PASS and signoff/levcal4.toml SIGNOFF OPEN, with 87 tests passed. A range is the spread over comparators, samples or ramps at that corner, and the margin is taken at the worst corner. Every bench whose figure rests on a latch decision runs at a time step shown to converge against a finer run on the same netlist (doc/convergence.md, `make convergence`). The benches were also run once at the corner crossings that the ranges allow, outside CI (doc/crossings.md, `make crossings`).

The comparator is drawn (below). Every bench that instantiates it simulates its extracted netlist (capacitance only): chain_ac, resolve, trim, calibrate, calibrate_1010, calibrate_pam4, memory and cal_settle. The converter, trim_map and dda_range run the schematic comparator with the drawn wiring as loads (comparator_estimated in circuits/comparator_array.spice), because fifteen extracted comparators take 1.7 to 2.1 times the converter's CPU and the sum would leave the 12,600 CPU-second budget, and because the two circuit faults patch the schematic. The other blocks are schematics with junction areas and estimated wire loads. The converter on fifteen drawn comparators was run outside CI (`make drawn-converter`, below).

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Worst margin |
|---|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.54 | 32.13 | 29.01 | extracted | 3.01 dB at ff_hot |
| chain_bandwidth (MHz) | ≥ 500 | 1067 | 900 | 1210 | extracted | 400 MHz at ss_cold |
| chain_peaking (dB) | ≤ 1 | 0.020 | 0.024 | 0 | extracted | 0.98 dB |
| resolve_time (ns) | ≤ 0.9 (stretch 0.55) | 0.453 | 0.667 | 0.356 | extracted | 0.233 ns at ss_cold (stretch missed by 0.117 ns at ss_cold) |
| trim_step (mV) | 2 to 3 | 2.54 to 2.58 | 2.57 to 2.61 | 2.61 to 2.64 | extracted | 0.36 mV at ff_hot |
| trim_range (sigma) | ≥ 4 | 5.73 to 6.34 | 6.25 to 7.18 | 5.49 to 5.91 | extracted | 1.49 sigma at ff_hot |
| calibration (steps), 3 samples | ≤ 1 | 0.09 to 0.50 | 0.22 to 0.51 | 0.03 to 0.37 | extracted | 0.49 step at ss_cold |
| bias_startup (ns), 1 µs and 100 µs ramps | ≤ 2000 | 513 | 1073 | 268 | schematic | 927 ns at ss_cold |
| trim_reference_stability (deg) | ≥ 60 | 82.4 | 81.4 | 83.0 | schematic | 21.4° at ss_cold |
| converter_codes_tt, converter_codes | ≥ 16 | 16 | 16 | 16 | schematic, drawn wiring | met |
| converter_monotonic_tt, converter_monotonic | ≤ 0 | 0 | 0 | 0 | schematic, drawn wiring | met |
| power (mW) | ≤ 40 at tt | 32.8 | | | schematic, drawn wiring | 7.2 mW |
| yield, sndr, model_agreement | | not built | | | | |
| logic_bench, logic_reset, flow rows | | not built | | | | |

The same chain and resolve benches on the schematic comparator without its wiring (`signoff sim --schematic`) give 30.55, 31.99 and 29.07 dB, 1177, 956 and 1409 MHz, and 0.306, 0.438 and 0.243 ns at tt, ss_cold and ff_hot, so the drawn wiring costs the chain 9 to 14% of its bandwidth and the latch about half again its decision time.

The design review's tests are the project's own rows in signoff/levcal4.toml.

| Project row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| converter_hops, codes read wrong | 0 | 0 | 0 | 0 | schematic, drawn wiring | converter |
| latch_decisions, against the chain output (comparators 1, 8, 12 to 15) | 0 | 0 of 743 | 0 of 744 | **1 of 744** | schematic, drawn wiring | converter, open |
| latch_memory (mV), comparator 12 after a run of 0s, a run of 1s and one decision of 1 | ≤ 0.625 | 0.199 | 0.001 | 0.199 | extracted | memory |
| calibration_1010 (steps), nominal comparator, 1010 line during calibration | ≤ 1 | 0.50 | 0.44 | 0.48 | extracted | calibrate_1010 |
| calibration_pam4 (steps), nominal comparator, PAM4 line during calibration | ≤ 1 | 0.50 | | | extracted | calibrate_pam4 |
| input_bandwidth (GHz), comparators 1 and 15, INP at 1.05, 1.25, 1.45 V | ≥ 2 | 6.53 to 11.3 | 2.91 to 11.2 | 8.96 to 11.7 | schematic input stage | input_ac |
| input_delay_spread (ps), mean INP and INN path delay at each comparator's crossing | ≤ 5 | **13.2** | **19.5** | **12.0** | schematic input stage | input_ac, open |
| dda_linear_range, comparators 1 and 15 | ≥ 0.8 | 0.833 to 0.839 | 0.815 to 0.819 | 0.844 to 0.849 | schematic, drawn wiring | dda_range |
| bias_startup_current (µA), preamplifier tail copy | ≥ 50 | 109.4 | 70.8 | 169.8 | schematic | startup |
| reference_startup_current (µA), DDA tail copy | ≥ 40 | 77.7 | 72.3 | 85.9 | schematic | startup |
| trim_ref_saturation (mV), bias, trim reference and a trim DAC's unit bias | ≥ 50 | 142 | 112 | 87 | schematic | trim_ref_op |
| trim_map_target (mV) | 30 to 45 | 41.1 | | | schematic, drawn wiring | trim_map |
| trim_map_others (mV) | ≤ 1.25 | 0.055 | | | schematic, drawn wiring | trim_map |
| latch_clock_skew (ps) | ≤ 5 | 0.90 | 0.90 | 0.98 | schematic | clock_tree |
| therm_hold_window (ps) | ≥ 100 | 352 | 551 | 271 | schematic | clock_tree |
| gate_settle_cal (ns), signal gates on their taps after CAL rises | ≤ 80 | 1.04 | 1.81 | 0.75 | extracted | cal_settle |
| gate_settle_done (ns), signal gates back on the line after CAL falls | ≤ 80 | 1.30 | 0.88 | 1.40 | extracted | cal_settle |

The calibrate bench calibrates comparator 1 of three mismatch samples a corner through levcal4_cal, with the line idle, and then measures its threshold in normal operation. The trim DAC's centring unit shifts the threshold by half a step while CAL is high, so the residuals fall on both sides of zero. The two live-line benches calibrate the nominal comparator while the line carries a ±400 mV 1010 pattern in step with CLK (logic clocked from CLKDIV) or random PAM4 symbols. The first drawing of the input switch put 16 fF between INP and GATEP, which carried the 1010 line onto the held gate and made that calibration fail at ss_cold; the redrawn switch has 1.8 fF (doc/failures/comparator_layout.md).

Two circuit faults are planted by signoff/levcal4.toml (doc/failures/faults.md): the trim DAC's eight- and sixteen-unit sources with swapped drains, caught by trim_map_target, and a DDA degeneration resistor a tenth of its length, caught by dda_linear_range. signoff/comparator.toml plants the StrongARM's inputs crossed in the layout's wiring table, caught by LVS. All three were caught in the CI run.

The idle calibration ended at codes 14, 13, 19 (tt), 13, 13, 19 (ss_cold) and 14, 13, 19 (ff_hot), with local steps of 2.46 to 2.78 mV around the final codes. The sign-off converter's one decision against the chain at ff_hot (comparator 15) came 1.1 ns after the full-scale hop to +359 mV, when the chain output was still crossing zero at the latch edge. The latch decided 1 and the code was right, but the row counts it, and it stands in the open list.

### Run time

The CI run took 30.5 minutes on eight cores and 9,377 CPU-seconds in all (9,230 user and 147 system, of `.ci/run`, measured with `/usr/bin/time`). For its first 20 minutes two other single-threaded simulations shared the machine (the drawn converter at ff_hot and a finer calibrate run), which lengthens the wall times below but not the CPU sum. The table gives each bench's wall time a run from the times of its run folder's files. signoff ran up to eight single-threaded runs at once, and the trim bench runs two ngspice workers of its own, so the wall time of a single-threaded run is an upper bound on its CPU, and trim's CPU can be up to twice its wall time. The calibrate benches print their own CPU.

| Bench | Netlist | Runs | Time a run (s) | Sum (s) |
|---|---|---|---|---|
| converter (ramp, code hops, latch decisions, power) | schematic, drawn wiring | 3 | 1303 to 1364 | 4016 |
| calibrate (idle line, three samples) | extracted | 9 | 155 to 181 CPU | 1518 CPU |
| calibrate_1010 | extracted | 3 | 371 to 375 CPU | 1117 CPU |
| calibrate_pam4 | extracted | 1 | 189 CPU | 189 CPU |
| trim (40 seeds, two workers) | extracted | 3 | 398 to 462 | 1302 |
| memory | extracted | 3 | 117 to 155 | 395 |
| cal_settle | extracted | 3 | 95 to 104 | 301 |
| clock_tree | schematic | 3 | 37 to 40 | 114 |
| resolve | extracted | 3 | 17 to 26 | 69 |
| trim_map | schematic, drawn wiring | 1 | 28 | 28 |
| input_ac | schematic | 3 | 4 to 10 | 20 |
| dda_range, startup, trim_ref_ac, chain_ac, trim_ref_op | | 15 | 1 to 12 | 65 |
| planted circuit faults (trim_map once, dda_range three times) | | 2 | 21 and 4 | 25 wall |
| signoff/comparator.toml (DRC, LVS, extraction, chain_ac at three corners, layout fault) | extracted | 1 | 11 | 11 wall |

Against the CI run of e528508 (8,061 CPU-s), the drawn comparator adds about 1,300 CPU-s: the calibrate benches take 1.3 to 1.7 times their CPU on the extracted netlist, the trim bench about 2.5 times its wall time, the gate settling bench about 2.7 times (its step is now 10 ps, because it stopped at 20 ps on the extracted netlist), and the layout's own checks take about 11 s. The converter on fifteen extracted comparators takes 2,338 to 2,794 CPU-s a corner (`make drawn-converter`), 1.7 to 2.1 times the schematic's, which would put the run at about 13,200 s, over the 12,600 s budget, so the converter keeps the schematic comparator with the drawn wiring as loads. The 9,377 s leave 3,223 s for the model (up to 900 s), the agreement run (up to 1,200 s), the logic bench, the flow and their faults.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. signoff/levcal4.toml ended SIGNOFF OPEN: every row of the tables above is met except input_delay_spread and latch_decisions (at ff_hot), which stand in the open list with the rows of parts not built yet and the drawn converter's hop codes at ff_hot.

### The drawn comparator

The comparator is drawn by layout/comparator.py and the block modules beside it, from the kit's layers, and measures 147.67 by 93.47 µm (13,802 µm²). signoff/comparator.toml checks it with Magic's full DRC rules and the kit's KLayout deck (no violation), netgen LVS against circuits/comparator.spice (match) and the chain gain on its extracted netlist (30.54, 32.13 and 29.01 dB, with the termination, ladder, bias and trim reference from their schematics). doc/datasheet.md describes its floorplan and matching and gives an estimate of the macro's area (about 0.31 mm²), and doc/comparator_layout.png shows it.

Drawing the comparator found four faults that the schematic hid, each mended before this run (doc/failures/comparator_layout.md): the finger widths of the preamplifier and DDA devices put them in other model bins and cost 2 to 4 dB of chain gain, the input switch's source and drain wiring coupled the line onto the held gate, the latch slowed enough to leave a near-threshold decision unresolved, and the memory bench read its coarse threshold one level late.

The converter on fifteen drawn comparators was run outside CI (`make drawn-converter DRAWN_CORNERS=tt`, and ss_cold and ff_hot likewise, on the layout of the CI run).

| Corner | Codes present | Code decreases | Hop codes wrong | Decisions against the chain | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 16 | 0 | 0 of 24 | 0 of 743 | 33.4 | 2,707 |
| ss_cold | 16 | 0 | 0 of 24 | 0 of 743 | 22.4 | 2,794 |
| ff_hot | 16 | 0 | **3 of 24** | 0 of 744 | 51.2 | 2,338 |

At ff_hot the low termination resistors shrink the pin swing by about 4%, so three hops land 8 to 15 mV from a threshold, and 1.1 ns after a full-scale hop the drawn chain has not settled that far. This stands in the open list (drawn_converter_hops), with the sign-off converter's one decision against the chain at ff_hot.

## Tools

The project needs ngspice (45), Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout (the kit's DRC deck), OpenROAD with OpenSTA and OpenROAD-flow-scripts (under `$FLOW_HOME`, /opt/orfs/flow by default), the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed on the design machines. The Makefile builds a virtual environment under build/venv with numpy, scipy, matplotlib, pytest and the klayout module from the Python registry, and runs every Python step in it, because a stock Debian Python refuses pip into the system. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Running

```
make converter      # set-up, then the converter bench at the typical corner
make check          # set-up, the Python tests, the RTL build, the layout and every signoff configuration
make layout         # draws the comparator and runs its DRC, LVS and extraction
make picture        # doc/comparator_layout.png from the drawn comparator
make convergence CONVERGENCE="converter memory" CORNERS=tt,ss_cold JOBS=2
                    # the latch-deciding benches again at a finer step, outside CI
make crossings CROSSINGS="chain_ac resolve" JOBS=3
                    # benches at the corner crossings of runs/crossings.toml, outside CI
make drawn-converter DRAWN_CORNERS=tt
                    # the converter on fifteen extracted comparators, outside CI
make sndr-check SNDR_CORNERS=tt,ss_cold JOBS=2
                    # the whole nominal macro on a sine near Nyquist against the model, outside CI
make flow           # levcal4_cal through the OpenROAD flow, slow and fast corners
make encoder-timing # OpenSTA of the encoder netlist at the slow and fast Liberty corners
make plots PLOT_LABEL="..."
                    # the datasheet's plots from the run folders of the last make check
```

`make converter` prints the converter's codes present, code decreases, code-hop errors, latch decisions against the chain output, and power. `make check` is what CI runs (`.ci/run`), followed by the open items. While working on one block, `signoff sim signoff/levcal4.toml BENCH --corner tt` runs one bench at one corner. `build/venv/bin/python3 layout/comparator.py --blocks build/layout/blocks` also writes each block alone with its port labels, for checking it on its own.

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

levcal4_cal (rtl/levcal4_cal.sv) has clk, rst_n, therm[14:0], clkdiv, cal, trim[74:0], done and cal_error with the same mapping. The input may carry data while CAL is high.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; comparator.spice holds the drawn comparator, its core and its input stage (switch and DDA), input_line.spice the input pair's wiring along the comparators, comparator_array.spice the fifteen comparators with the tap and TRIM mapping and the drawn wiring as loads, levcal4.spice the macro top |
| layout/ | the comparator's klayout.db scripts: device functions, one module a block group, the top that places and wires them, and the picture |
| benches/ | ngspice decks and the command benches with their post-processing, among them the model bench, the whole-macro agreement and sine benches (macro.py writes their decks), and the SystemVerilog testbenches of levcal4_cal |
| model/ | levcal4_model.py, the converter's model: thresholds, the calibration search, yield and SNDR |
| flow/ | levcal4_cal's OpenROAD flow configuration and constraints, and the encoder's netlist generator and timing constraints |
| rtl/ | levcal4_cal |
| signoff/ | levcal4.toml (benches, cells, project rows), the locked levcal4.limits.toml, comparator.toml (the drawn comparator's DRC, LVS and chain gain), pending |
| runs/ | configurations for runs outside CI (time-step convergence, corner crossings, the idle calibrate case on the nominal comparator, the converter on the drawn comparator, the transistor sine against the model) |
| tests/ | pytest tests of the measurement code and of the netlists, and the planted faults (tests/faults/) |
| doc/ | design review, datasheet and the script of its plots, time-step convergence and crossing records, the transistor sine check, notes on design failures |
