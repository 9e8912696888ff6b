# levcal4

levcal4 is a self-calibrating 4-bit, 500 MS/s flash ADC hard macro on SKY130 for the receive path of a multilevel serial link. It converts a ±400 mV differential input (50 mV LSB) into a registered Gray code. Fifteen comparators compare the input with a resistor ladder, and each carries a 5-bit current-steering offset trim that the calibration logic sets after every reset. The analog blocks are hand-written SPICE on nfet_01v8, pfet_01v8, res_generic_po, res_high_po and cap_mim_m3_1, the encoder is built from sky130_fd_sc_hd cells, and the calibration logic is SystemVerilog.

```
 VRT ─┬─ res_high_po ladder, 16 × 25 mV ─┬─ VRB        taps T1..T15, MIM decoupled
      └──── R_cm ── CT ── R_cm ──────────┘
 INP ─┬─ 50 Ω ── CT ── 50 Ω ─┬─ INN                    (res_generic_po)
      ▼ (no switch)          ▼
 ┌──────────────────────── comparator k, k = 1..15 ──────────────────────────┐
 │ TAPP = T(k), TAPN = T(16-k) ─► cal_switch ─► reference gates             │
 │ DDA ─► preamp ─► preamp ─► preamp ─► StrongARM ─► SR latch ─► Qk         │
 │          ▲ trim_dac, TRIM[5k-1:5k-5]                                     │
 └───────────────────────────────────────────────────────────────────────────┘
 bias (constant gm) ─► NBIAS, preamplifier tails
 trim_ref ((VRT-VRB)/R_T) ─► NREF, DDA tails and trim DAC units
 CLK ─► clock_tree ─► 15 latches, encoder flops
 Q1..Q15 ─► encoder (THERM, majority, Gray ranks; CLK/16) ─► THERM[14:0], D[3:0], CLKDIV
 THERM, CLKDIV ─► levcal4_cal ─► CAL, TRIM[74:0], DONE, CAL_ERROR
```

## Results

Every figure below comes from the CI run of `signoff run signoff/levcal4.toml` on this version (the whole sign-off, 2026-12-20), on the schematic netlists with junction areas and estimated wire loads. No layout is drawn yet, so rows that the specification holds after extraction are met on the schematic only. A range is the spread over comparators, samples or ramps at that corner. The run time is the wall time of each bench run in that CI run, with eight single-threaded runs sharing eight cores, so it is close to the CPU time of the run.

| Row | Limit | tt | ss_cold | ff_hot | Bench, run time a corner |
|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.51 | 32.43 | 28.46 | chain_ac, 2 s |
| chain_bandwidth (MHz) | ≥ 500 | 903 | 732 | 1083 | chain_ac |
| chain_peaking (dB) | ≤ 1 | 0 | 0 | 0 | chain_ac |
| resolve_time (ns) | ≤ 0.9 (stretch 0.55) | 0.341 | 0.495 | 0.270 | resolve, 11 to 12 s |
| trim_step (mV) | 2 to 3 | 2.48 to 2.50 | 2.31 to 2.34 | 2.76 to 2.78 | trim, 40 seeds, 150 to 200 s |
| trim_range (sigma) | ≥ 4 | 5.40 to 6.54 | 5.33 to 6.37 | 5.75 to 7.04 | trim |
| pre-trim offset sigma (mV, datasheet) | plan ≤ 7 | 6.26 to 7.55 | 6.38 to 7.58 | 6.32 to 7.73 | trim |
| calibration (steps), 3 samples | ≤ 1 | 0.04 to 0.70 | 0.05 to 0.14 | 0.07 to 0.38 | calibrate, 135 to 165 s a sample |
| bias_startup (ns), 1 µs and 100 µs ramps | ≤ 2000 | 358 | 1003 | 103 | startup, 6 s |
| trim_reference_stability (deg) | ≥ 60 | 87.5 | 87.1 | 87.8 | trim_ref_ac, 5 to 7 s |
| converter_codes_tt, converter_codes | ≥ 16 | 16 | 16 | 16 | converter, 2180 to 2350 s |
| converter_monotonic_tt, converter_monotonic | ≤ 0 | 1, missed | 2, missed | 1, missed | converter |
| power (mW) | ≤ 40 at tt | 31.9 | | | converter |
| yield, sndr, model_agreement | | not built | | | model, agreement |
| logic_bench, logic_reset, flow rows | | not built | | | logic, flow |

The design review's tests are the project's own rows in signoff/levcal4.toml.

| Project row | Limit | tt | ss_cold | ff_hot | Bench, run time a corner |
|---|---|---|---|---|---|
| converter_hops, codes read wrong | 0 | 0 | 0 | 0 | converter_hops, 880 to 915 s |
| input_bandwidth (GHz), INP at 1.05, 1.25, 1.45 V | ≥ 2 | 55.5 to 56.9 | 53.0 to 54.5 | 58.1 to 59.9 | input_ac, 130 to 255 s |
| dda_linear_range, comparators 1 and 15 | ≥ 0.8 | 0.835 to 0.841 | 0.806 to 0.808 | 0.854 to 0.858 | dda_range, 6 to 9 s |
| trim_ref_saturation (mV) | ≥ 50 | 142 | 112 | 87 | trim_ref_op, 1 s |
| trim_map_target (mV) | 30 to 45 | 39.1 | | | trim_map, 218 s |
| trim_map_others (mV) | ≤ 1.25 | 0.005 | | | trim_map |
| latch_clock_skew (ps) | ≤ 5 | 0.90 | 0.90 | 0.95 | clock_tree, 130 to 140 s |
| therm_hold_window (ps) | ≥ 100 | 343 | 534 | 263 | clock_tree |
| reference_settle_cal (ns) | ≤ 80 | 0.44 | 0.68 | 0.30 | cal_settle, 40 to 44 s |
| reference_settle_done (ns) | ≤ 80 | 1.21 | 4.35 | 0.70 | cal_settle |

The whole signoff run took 2539 s on eight cores, most of it in the three converter runs. It ended SIGNOFF FAIL, because converter_monotonic_tt missed at tt and was not yet on the open list. With that row added to `signoff/pending`, the CI run of `.ci/run` on a fresh clone of this version gave the same figures and ended SIGNOFF OPEN in 2778 s. doc/failures/converter.md says what is known of the fault. What is not met or not built yet is listed in `signoff/pending`, which CI prints. The calibrate bench runs its own ngspice decks with a plain init (one thread) instead of the HSPICE-compatibility init that signoff passes to command benches, because under that init every point of its threshold sweeps needed gmin stepping. Its mismatch draws therefore differ from those of a deck that signoff runs with the same seed.


## Tools

The project needs ngspice (45), Icarus Verilog, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

## Running

```
make converter      # set-up, then the converter bench at the typical corner
make check          # set-up, the Python tests, the RTL build and the whole signoff run
make convergence CONVERGENCE="converter memory" CORNERS=tt,ss_cold JOBS=2
                    # the latch-deciding benches again at a finer step, outside CI
```

`make converter` prints the converter's codes present, code decreases, code-hop errors, latch decisions against the chain output, and power. `make check` is what CI runs (`.ci/run`), followed by the open items. While working on one block, `signoff sim signoff/levcal4.toml BENCH --corner tt` runs one bench at one corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | ±400 mV differential, common mode 1.25 V from the termination |
| VRT, VRB | input | reference, 1.45 V and 1.05 V |
| CLK | input | 500 MS/s sample clock, CMOS, rising edge samples |
| CAL | input | ties every comparator's reference gates to INP and INN |
| TRIM[74:0] | input | comparator k (1 to 15) uses TRIM[5k-1:5k-5], offset binary, TRIM[5k-5] is its LSB |
| THERM[14:0] | output | first-rank decisions, comparator k on THERM[k-1] |
| CLKDIV | output | CLK/16 |
| D[3:0] | output | Gray code, three cycles after the sampling edge |

levcal4_cal (rtl/levcal4_cal.sv) has clk, rst_n, therm[14:0], clkdiv, cal, trim[74:0], done and cal_error with the same mapping. The input must be idle (at the termination's common mode) while CAL is high, because the reference gates follow INP and INN only slowly through the cal switch.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, comparator_array.spice holds the fifteen comparators with the tap and TRIM mapping, levcal4.spice is the macro top |
| benches/ | ngspice decks and the command benches with their post-processing |
| rtl/ | levcal4_cal |
| signoff/ | levcal4.toml (benches, cells, project rows), the locked levcal4.limits.toml, pending |
| runs/ | configurations for runs outside CI (time-step convergence) |
| tests/ | pytest tests of the measurement code and of the netlists |
| doc/ | design review, datasheet, time-step convergence records, notes on design failures |
