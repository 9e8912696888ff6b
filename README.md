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

doc/datasheet.md gives every row of the specification and every project row at every corner, with its limit, its source (model, schematic or extracted) and its margin, and the model's parameters, the calibration sequence, power, area and the plots. The figures come from the CI run of `.ci/run` on a fresh clone of commit 33aa86d (2026-12-21), run under `env -i` with only the standard system directories on PATH, an empty HOME, PDK_ROOT and PYTHON_EXE, where python3 is Debian's 3.13, with a read-only copy of the shared documents beside the clone. 208 tests passed, signoff/comparator.toml ended SIGNOFF PASS and signoff/levcal4.toml SIGNOFF OPEN, and every planted fault was caught. The last CI run, of 2602a77, gave the same figures.

| Group | Rows | Worst margin | Datasheet |
|---|---|---|---|
| Comparator, extracted | chain gain, bandwidth and peaking, 35 mV decision, trim step and range, calibration (idle, 1010 and PAM4 lines), latch memory, gate settling | resolve_time 0.233 ns at ss_cold, trim_range 1.49 sigma at ff_hot | Results |
| Whole converter, schematic comparators with the drawn wiring as loads | codes present, monotonic, power (32.8 mW at tt), code hops, TRIM map, DDA range | power 7.2 mW, dda_linear_range 0.015 at ss_cold | Results |
| Bias, references, clock, input stage, schematic | start-up, stability, saturation, clock skew, hold window, input bandwidth | input_bandwidth 0.91 GHz at ss_cold | Results |
| Model | yield 100% of 200 instances at ss_cold, SNDR 23.95 to 24.13 dB, agreement 2.50 mV | sndr 0.95 dB at ff_hot | Model |
| Logic and encoder | logic bench and reset test, routed slack and violations, encoder setup and hold slack | encoder divider 6 ps over its 0.2 ns | Results, Calibration sequence |
| Open | input_delay_spread 19.5 ps at ss_cold (limit 5 ps), latch_decisions 1 of 744 at ff_hot | | Results, Use |
| Stretch, missed | resolve_time_800msps 0.667 ns at ss_cold (0.55 ns), sndr_stretch 23.95 dB at ff_hot (24.5 dB) | | Results, Model |

Every bench whose figure rests on a latch decision runs at a time step shown to converge against a finer run on the same netlist (doc/convergence.md, `make convergence`). The benches were also run once at the corner crossings that the ranges allow, outside CI (doc/crossings.md, `make crossings`), and the whole nominal macro on a sine near Nyquist against the model (doc/sndr_check.md, `make sndr-check`).

The comparator is drawn. Every bench that instantiates it simulates its extracted netlist (capacitance only): chain_ac, resolve, trim, calibrate, calibrate_1010, calibrate_pam4, memory, cal_settle and the model bench. The converter, agreement, trim_map and dda_range run the schematic comparator with the drawn wiring as loads (comparator_estimated in circuits/comparator_array.spice), because fifteen extracted comparators take 1.7 to 2.1 times the converter's CPU and the sum would leave the 12,600 CPU-second budget, and because the circuit faults patch the schematic. The other blocks are schematics with junction areas and estimated wire loads.

### Run time

The last CI run, on a fresh clone of 2602a77 under the same `env -i` set-up, took 22.5 minutes on eight cores and 7,917 CPU-seconds in all (7,764 user and 153 system, of `.ci/run`, measured with `/usr/bin/time`), with nothing else running on the machine. It ended as the run of 33aa86d did (208 tests, SIGNOFF PASS and SIGNOFF OPEN, every fault caught), and its values.csv is identical to that run's. The table gives each bench's time a run from its run folder's files, or the CPU that the bench printed. signoff ran up to eight single-threaded runs at once, so the wall time of a single-threaded run is an upper bound on its CPU. The trim and model benches run two ngspice workers, and the flow runs OpenROAD on two threads, so their CPU can be up to twice their wall time.

| Bench | Netlist | Runs | Time a run (s) | Sum (s) |
|---|---|---|---|---|
| converter (ramp, code hops, latch decisions, power) | schematic, drawn wiring | 3 | 940 to 996 | 2901 |
| calibrate (idle line, three samples) | extracted | 9 | 98 to 111 CPU | 942 CPU |
| calibrate_1010 | extracted | 3 | 225 to 241 CPU | 700 CPU |
| calibrate_pam4 | extracted | 1 | 118 CPU | 118 CPU |
| agreement (whole macro at tt) | schematic, drawn wiring, and extracted for the model | 1 | 687 CPU | 687 CPU |
| model (two workers) | extracted comparator, block schematics | 3 | 184 to 205 CPU | 592 CPU |
| trim (40 seeds, two workers) | extracted | 3 | 195 to 221 | 629 |
| memory | extracted | 3 | 88 to 94 | 271 |
| cal_settle | extracted | 3 | 70 to 71 | 212 |
| flow (OpenROAD, two threads) | levcal4_cal | 1 | 159 CPU | 159 CPU |
| clock_tree | schematic | 3 | 21 to 26 | 70 |
| resolve | extracted | 3 | 14 to 19 | 52 |
| trim_map | schematic, drawn wiring | 1 | 17 | 17 |
| logic | RTL | 1 | 8 CPU | 8 CPU |
| input_ac, dda_range, startup, trim_ref_ac, chain_ac, trim_ref_op, encoder_timing | | 19 | 0 to 7 | 56 |
| planted faults (trim_map once, dda_range three times, model at ss_cold, logic bench) | | 4 | | 114 wall |
| signoff/comparator.toml (DRC, LVS, extraction, chain_ac at three corners, layout fault) | extracted | 1 | | about 11 wall |

The 7,917 CPU-s leave 4,683 s of the 12,600 s budget. The CI run of 83c18ce spent 9,377 CPU-s on fewer benches while two other simulations shared the machine for its first 20 minutes, and its converter runs took 1,303 to 1,364 s a corner against 940 to 996 s here on the same netlist, so the load of other runs on the machine costs CPU-seconds too. The converter on fifteen extracted comparators takes 2,338 to 2,794 CPU-s a corner (`make drawn-converter`, measured beside other runs), which would add about 5,000 s and leave no margin, so the converter keeps the schematic comparator with the drawn wiring as loads.

What is not met is listed in `signoff/pending`, which CI prints: input_delay_spread and latch_decisions, the drawn converter's hop codes at ff_hot, and the model's difference from the transistor sine at ff_hot.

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

doc/datasheet.md lists the macro's ports and those of levcal4_cal, with the TRIM mapping and the operating conditions.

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
