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

Every figure below comes from the CI run of `.ci/run` on a fresh clone of commit e528508 (the whole `signoff run signoff/levcal4.toml`, 2026-12-21, SIGNOFF OPEN with 87 tests passed), whose circuits, benches and configuration this version keeps unchanged (later commits touched documents, the plot and the open list only), on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so rows that the specification holds after extraction are met on the schematic only. A range is the spread over comparators, samples or ramps at that corner, and the margin is taken at the worst corner. Every bench whose figure rests on a latch decision runs at a time step shown to converge against a finer run on the same netlist (doc/convergence.md, `make convergence`). The same benches were also run once at the corner crossings that the ranges allow, outside CI (doc/crossings.md, `make crossings`).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin |
|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.56 | 31.96 | 28.98 | 2.98 dB at ff_hot |
| chain_bandwidth (MHz) | ≥ 500 | 1098 | 909 | 1293 | 409 MHz at ss_cold |
| chain_peaking (dB) | ≤ 1 | 0 | 0 | 0 | 1 dB |
| resolve_time (ns) | ≤ 0.9 (stretch 0.55) | 0.342 | 0.497 | 0.270 | 0.403 ns at ss_cold (stretch met by 0.053 ns) |
| trim_step (mV) | 2 to 3 | 2.43 to 2.46 | 2.33 to 2.36 | 2.63 to 2.66 | 0.33 mV at ss_cold |
| trim_range (sigma) | ≥ 4 | 5.45 to 6.44 | 5.73 to 6.92 | 5.38 to 6.25 | 1.38 sigma at ff_hot |
| pre-trim offset sigma (mV, datasheet) | plan ≤ 7 | 6.26 to 7.33 | 5.96 to 7.13 | 6.84 to 7.88 | |
| calibration (steps), 3 samples | ≤ 1 | 0.01 to 0.27 | 0.12 to 0.40 | 0.04 to 0.43 | 0.57 step at ff_hot |
| bias_startup (ns), 1 µs and 100 µs ramps | ≤ 2000 | 363 | 1013 | 108 | 988 ns at ss_cold |
| trim_reference_stability (deg) | ≥ 60 | 87.6 | 87.2 | 87.9 | 27.2° at ss_cold |
| converter_codes_tt, converter_codes | ≥ 16 | 16 | 16 | 16 | met |
| converter_monotonic_tt, converter_monotonic | ≤ 0 | 0 | 0 | 0 | met |
| power (mW) | ≤ 40 at tt | 31.9 | | | 8.1 mW |
| yield, sndr, model_agreement | | not built | | | |
| logic_bench, logic_reset, flow rows | | not built | | | |

The design review's tests are the project's own rows in signoff/levcal4.toml.

| Project row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| converter_hops, codes read wrong | 0 | 0 | 0 | 0 | converter |
| latch_decisions, against the chain output (comparators 1, 8, 12 to 15) | 0 | 0 of 744 | 0 of 743 | 0 of 744 | converter |
| latch_memory (mV), comparator 12 after a run of 0s, a run of 1s and one decision of 1 | ≤ 0.625 | 0.0010 | 0.0009 | 0.0009 | memory |
| calibration_1010 (steps), nominal comparator, 1010 line during calibration | ≤ 1 | 0.48 | 0.46 | 0.48 | calibrate_1010 |
| calibration_pam4 (steps), nominal comparator, PAM4 line during calibration | ≤ 1 | 0.48 | | | calibrate_pam4 |
| input_bandwidth (GHz), comparators 1 and 15, INP at 1.05, 1.25, 1.45 V | ≥ 2 | 6.13 to 10.5 | 2.63 to 10.3 | 8.53 to 10.9 | input_ac |
| input_delay_spread (ps), mean INP and INN path delay at each comparator's crossing | ≤ 5 | **14.3** | **21.5** | **12.9** | input_ac, open |
| dda_linear_range, comparators 1 and 15 | ≥ 0.8 | 0.835 to 0.840 | 0.820 to 0.822 | 0.845 to 0.849 | dda_range |
| bias_startup_current (µA), preamplifier tail copy | ≥ 50 | 109.4 | 70.8 | 169.8 | startup |
| reference_startup_current (µA), DDA tail copy | ≥ 40 | 77.7 | 72.3 | 85.9 | startup |
| trim_ref_saturation (mV) | ≥ 50 | 142 | 112 | 87 | trim_ref_op |
| trim_map_target (mV) | 30 to 45 | 38.5 | | | trim_map |
| trim_map_others (mV) | ≤ 1.25 | 0.004 | | | trim_map |
| latch_clock_skew (ps) | ≤ 5 | 0.90 | 0.90 | 0.95 | clock_tree |
| therm_hold_window (ps) | ≥ 100 | 343 | 534 | 263 | clock_tree |
| gate_settle_cal (ns), signal gates on their taps after CAL rises | ≤ 80 | 0.86 | 1.48 | 0.63 | cal_settle |
| gate_settle_done (ns), signal gates back on the line after CAL falls | ≤ 80 | 1.59 | 1.22 | 1.60 | cal_settle |

The calibrate bench calibrates comparator 1 of three mismatch samples a corner through levcal4_cal, with the line idle, and then measures its threshold in normal operation. The trim DAC's centring unit shifts the threshold by half a step while CAL is high, so the residuals fall on both sides of zero.

| Corner | Codes | Residual (mV) | Residual (steps) |
|---|---|---|---|
| tt | 12, 11, 17 | +0.02, -0.62, +0.27 | 0.01, 0.27, 0.10 |
| ss_cold | 12, 11, 17 | -0.29, -0.58, -1.01 | 0.12, 0.27, 0.40 |
| ff_hot | 12, 11, 16 | +0.11, -0.37, -1.15 | 0.04, 0.14, 0.43 |

The two live-line benches calibrate the nominal comparator while the line carries a ±400 mV 1010 pattern in step with CLK (logic clocked from CLKDIV) or random PAM4 symbols. With an idle line the same comparator ends at code 16 at every corner (+1.17, +1.08 and +1.26 mV). The 1010 line also ends it at code 16 at every corner (+1.17, +1.08 and +1.26 mV), and the PAM4 line at tt (+1.17 mV). The input switch's n-well is held on VDD through a 20 µm PMOS while CAL is high; with the 4 µm tie of the previous version each line edge moved the well and the held gate (22 to 25 mV on gate A at ss_cold), and the 1010 line ended at code 17 there, 1.47 steps off (doc/failures/calibrate.md). The live-line cases run at a largest step of 100 ps, where their codes and residuals agree with a 20 ps run; at the idle case's 200 ps the 1010 line ended one code low at tt and ff_hot (doc/convergence.md).

Two circuit faults are planted by the sign-off run (doc/failures/faults.md): the trim DAC's eight- and sixteen-unit sources with swapped drains, caught by trim_map_target, and a DDA degeneration resistor a tenth of its length, caught by dda_linear_range. Both were caught in the CI run.

### Run time

The CI run took 30.2 minutes on eight cores and 8,061 CPU-seconds in all (7,952 user and 109 system, of `.ci/run`, measured with `/usr/bin/time`), with nothing else running on the machine. The table gives each bench's wall time a run in that CI run, from the times of its run folder's files. signoff ran up to eight single-threaded runs at once on eight cores, and the trim bench runs two ngspice workers of its own, so the wall time of a single-threaded run is an upper bound on its CPU, and trim's CPU can be up to twice its wall time. The calibrate benches print their own CPU.

| Bench | Runs | Time a run (s) | Sum (s) |
|---|---|---|---|
| converter (ramp, code hops, latch decisions, power) | 3 | 1464 to 1575 | 4544 |
| calibrate (idle line, three samples) | 9 | 88 to 113 CPU | 908 CPU |
| calibrate_1010 | 3 | 263 to 296 CPU | 843 CPU |
| calibrate_pam4 | 1 | 136 CPU | 136 CPU |
| trim (40 seeds, two workers) | 3 | 159 to 179 | 513 |
| memory | 3 | 111 to 127 | 360 |
| clock_tree | 3 | 46 to 57 | 154 |
| cal_settle | 3 | 34 to 42 | 112 |
| input_ac | 3 | 11 to 23 | 48 |
| trim_map | 1 | 39 | 39 |
| resolve | 3 | 11 to 13 | 37 |
| dda_range, startup, trim_ref_ac, chain_ac, trim_ref_op | 15 | 0 to 7 | 57 |
| planted faults (trim_map once, dda_range three times) | 2 | 8 and 40 | 48 wall |

The runs that exist take 8,061 CPU-seconds of the 12,600 s budget of the whole sign-off, which leaves 4,539 s for the model (up to 900 s), the agreement run (up to 1,200 s), the logic bench, the flow, the layout's checks, the extracted netlist in the comparator's benches and their faults. The converter's three runs are 56% of the run and the four calibrate benches 23%. The CI run of 471c43f read 10,810 CPU-seconds with a finer converter run and two calibrate decks beside it at low priority; its converter runs took 2109 to 2263 s, against 1464 to 1575 s here for a transient 5% shorter (the 20 ns before the ramp is now 6 ns, doc/convergence.md), so we take most of the difference to be the load that the other runs put on the shared cores; that share was not measured on its own. We measured where the converter deck's time goes (doc/convergence.md): KLU cut it by 2.7 times at equal waveforms, trtol=1 is the cheapest setting that gets the latch decisions right (a 10 ps largest step costs 1.37 times as much), and the code hops ride on the ramp's transient.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The run ended SIGNOFF OPEN: every row of the tables above is met except input_delay_spread, which stands in the open list with the rows of parts not built yet.

## Tools

The project needs ngspice (45), Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout (the kit's DRC deck), the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed on the design machines. The Makefile builds a virtual environment under build/venv with numpy, scipy, matplotlib, pytest and the klayout module from the Python registry, and runs every Python step in it, because a stock Debian Python refuses pip into the system. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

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
| benches/ | ngspice decks and the command benches with their post-processing |
| rtl/ | levcal4_cal |
| signoff/ | levcal4.toml (benches, cells, project rows), the locked levcal4.limits.toml, comparator.toml (the drawn comparator's DRC, LVS and chain gain), pending |
| runs/ | configurations for runs outside CI (time-step convergence, corner crossings, the idle calibrate case on the nominal comparator, the converter on the drawn comparator) |
| tests/ | pytest tests of the measurement code and of the netlists, and the planted faults (tests/faults/) |
| doc/ | design review, datasheet, time-step convergence records, notes on design failures |
