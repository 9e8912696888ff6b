# levcal4

levcal4 is a self-calibrating 4-bit, 500 MS/s flash ADC hard macro on SKY130 for the receive path of a multilevel serial link. It converts a ±400 mV differential input (50 mV LSB) into a registered Gray code. Fifteen comparators compare the input with a resistor ladder, and each carries a 5-bit current-steering offset trim that the calibration logic sets after every reset. The analog blocks are hand-written SPICE on nfet_01v8, pfet_01v8, res_generic_po, res_high_po and cap_mim_m3_1, the encoder is built from sky130_fd_sc_hd cells, and the calibration logic is SystemVerilog.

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
 trim_ref ((VRT-VRB)/R_T) ─► NREF, DDA tails and trim DAC units
 CLK ─► clock_tree ─► 15 latches, encoder flops
 Q1..Q15 ─► encoder (THERM, majority, Gray ranks; CLK/16) ─► THERM[14:0], D[3:0], CLKDIV
 THERM, CLKDIV ─► levcal4_cal ─► CAL, TRIM[74:0], DONE, CAL_ERROR
```

## Results

Every figure below comes from the CI run of `.ci/run` on a fresh clone of commit b4c493d (the whole `signoff run signoff/levcal4.toml`, 2026-12-21), whose circuits, benches and configuration this version keeps unchanged (later commits touched documents and the open list only), on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so rows that the specification holds after extraction are met on the schematic only. A range is the spread over comparators, samples or ramps at that corner, and the margin is taken at the worst corner. Every bench whose figure rests on a latch decision runs at a time step shown to converge against a finer run on the same netlist (doc/convergence.md, `make convergence`).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin |
|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.51 | 32.43 | 28.46 | 2.46 dB at ff_hot |
| chain_bandwidth (MHz) | ≥ 500 | 902 | 732 | 1082 | 232 MHz at ss_cold |
| chain_peaking (dB) | ≤ 1 | 0 | 0 | 0 | 1 dB |
| resolve_time (ns) | ≤ 0.9 (stretch 0.55) | 0.341 | 0.495 | 0.270 | 0.405 ns at ss_cold (stretch met by 0.055 ns) |
| trim_step (mV) | 2 to 3 | 2.49 to 2.51 | 2.32 to 2.35 | 2.77 to 2.79 | 0.21 mV at ff_hot |
| trim_range (sigma) | ≥ 4 | 5.36 to 7.00 | 5.27 to 6.74 | 5.70 to 7.61 | 1.27 sigma at ss_cold |
| pre-trim offset sigma (mV, datasheet) | plan ≤ 7 | 5.83 to 7.58 | 6.01 to 7.63 | 5.85 to 7.76 | |
| calibration (steps), 3 samples | ≤ 1 | 0.18 to 0.46 | 0.17 to 0.38 | 0.10 to 0.41 | 0.54 step at tt |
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
| latch_memory (mV), comparator 12 after a run of 0s, a run of 1s and one decision of 1 | ≤ 0.625 | 0.10 | 0.30 | 0.10 | memory |
| input_bandwidth (GHz), INP at 1.05, 1.25, 1.45 V | ≥ 2 | 55.5 to 56.9 | 53.0 to 54.5 | 58.1 to 59.9 | input_ac |
| dda_linear_range, comparators 1 and 15 | ≥ 0.8 | 0.835 to 0.840 | 0.806 to 0.808 | 0.854 to 0.858 | dda_range |
| trim_ref_saturation (mV) | ≥ 50 | 142 | 112 | 87 | trim_ref_op |
| trim_map_target (mV) | 30 to 45 | 39.1 | | | trim_map |
| trim_map_others (mV) | ≤ 1.25 | 0.006 | | | trim_map |
| latch_clock_skew (ps) | ≤ 5 | 0.90 | 0.90 | 0.95 | clock_tree |
| therm_hold_window (ps) | ≥ 100 | 343 | 534 | 263 | clock_tree |
| reference_settle_cal (ns) | ≤ 80 | 0.44 | 0.68 | 0.30 | cal_settle |
| reference_settle_done (ns) | ≤ 80 | 1.21 | 4.35 | 0.70 | cal_settle |

The calibrate bench calibrates comparator 1 of three mismatch samples a corner through levcal4_cal and then measures its threshold in normal operation. The trim DAC's centring unit shifts the threshold by half a step while CAL is high, so the residuals now fall on both sides of zero.

| Corner | Codes | Residual (mV) | Residual (steps) |
|---|---|---|---|
| tt | 11, 17, 13 | -0.77, -1.18, +0.50 | 0.33, 0.46, 0.18 |
| ss_cold | 11, 17, 13 | +0.38, -0.93, +0.50 | 0.17, 0.38, 0.19 |
| ff_hot | 12, 17, 13 | +0.29, -1.13, +0.30 | 0.11, 0.41, 0.10 |

### Run time

The CI run took 40.8 minutes on eight cores and 9,340 CPU-seconds in all (user and system time of `.ci/run`, measured with `/usr/bin/time`), of which 2,404 s of wall time were the sign-off's simulations. The table gives each bench's wall time a run in that CI run. signoff ran up to eight single-threaded runs at once on eight cores, and the trim bench runs two ngspice workers of its own, so early runs shared the cores and their wall time is an upper bound on their CPU. The calibrate bench prints its own CPU.

| Bench | Runs | Time a run (s) | Sum (s) |
|---|---|---|---|
| converter (ramp, code hops, latch decisions, power) | 3 | 1940 to 2162 | 6165 |
| calibrate | 9 | 132 to 144 CPU (140 to 217 wall) | 1255 CPU |
| trim (40 seeds, two workers) | 3 | 196 to 242 | 660 |
| memory | 3 | 131 to 134 | 397 |
| clock_tree | 3 | 57 to 65 | 186 |
| cal_settle | 3 | 47 to 49 | 145 |
| input_ac | 3 | 14 to 34 | 65 |
| resolve | 3 | 17 to 20 | 56 |
| trim_map | 1 | 40 | 40 |
| dda_range, startup, trim_ref_ac, chain_ac, trim_ref_op | 15 | 0 to 11 | 71 |

The runs that exist take 9,340 CPU-seconds against the 8,500 s planned for them and the 12,600 s budget of the whole sign-off, so the model, agreement, logic, flow, layout and faults now have 3,260 s left. The converter's three runs are two thirds of it. We measured where the converter deck's time goes (doc/convergence.md): KLU cut it by 2.7 times at equal waveforms, trtol=1 is the cheapest setting that gets the latch decisions right (a 10 ps largest step costs 1.37 times as much), and the code hops ride on the ramp's transient in place of an 880 s deck of their own. The input AC and trim-map benches now run on the comparator array instead of the whole macro (65 s and 40 s in place of about 585 s and 218 s), and the clock tree bench runs on KLU (half its former CPU). The remaining overrun is listed in `signoff/pending` as cpu_budget.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The run ended SIGNOFF OPEN, with every row of the list above met and only the rows of parts not built yet open.

## Tools

The project needs ngspice (45), Icarus Verilog, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Running

```
make converter      # set-up, then the converter bench at the typical corner
make check          # set-up, the Python tests, the RTL build and the whole signoff run
make convergence CONVERGENCE="converter memory" CORNERS=tt,ss_cold JOBS=2
                    # the latch-deciding benches again at a finer step, outside CI
make crossings CROSSINGS="chain_ac resolve" JOBS=3
                    # benches at the corner crossings of runs/crossings.toml, outside CI
```

`make converter` prints the converter's codes present, code decreases, code-hop errors, latch decisions against the chain output, and power. `make check` is what CI runs (`.ci/run`), followed by the open items. While working on one block, `signoff sim signoff/levcal4.toml BENCH --corner tt` runs one bench at one corner.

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
| circuits/ | one SPICE subcircuit a block, comparator_array.spice holds the fifteen comparators with the tap and TRIM mapping, levcal4.spice is the macro top |
| benches/ | ngspice decks and the command benches with their post-processing |
| rtl/ | levcal4_cal |
| signoff/ | levcal4.toml (benches, cells, project rows), the locked levcal4.limits.toml, pending |
| runs/ | configurations for runs outside CI (time-step convergence, corner crossings, the idle calibrate case on the nominal comparator) |
| tests/ | pytest tests of the measurement code and of the netlists, and the planted faults (tests/faults/) |
| doc/ | design review, datasheet, time-step convergence records, notes on design failures |
