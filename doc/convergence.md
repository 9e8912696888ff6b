# Time-step convergence

The StrongARM latch in each comparator decides within about 100 ps of its clock edge. A transient that steps across that edge in one go integrates the input and starts the regeneration inside a single step, and the decision then comes out wrong now and then. So every testbench whose figure rests on a latch decision runs at settings that we have shown to converge: a finer run on the same netlist, with half the maximum step or a tighter truncation-error tolerance (trtol), must give identical codes and decisions, and every other figure within a tenth of its limit. We keep the cheapest settings that pass.

The finer decks are made from the benches by the `FINER_` expressions in the Makefile and run outside CI, one bench after the other:

```
make convergence CONVERGENCE="converter memory" CORNERS=tt,ss_cold JOBS=2
```

Later changes touched the netlists of these records: the calibration switch moved to the signal gates, the preamplifier got narrow loads and a shorter second-stage pair, and the input switch's well ties were widened to 20 µm. Every latch-deciding bench was run again at both settings at tt, ss_cold and ff_hot on the netlist of the CI run of e528508, the last of these changes ("On the netlist of e528508" below and under the converter, idle calibrate and live-line calibrate). The older tables stay as the record of the earlier netlists.

The sign-off settings were run with `signoff sim signoff/levcal4.toml BENCH --corner CORNER`. CPU is the user and system time of the ngspice process, read every 5 s while it ran, with four of these runs and up to four others sharing the eight cores, so it is a few percent high against an idle machine.

## On the drawn comparator

Once the comparator was drawn, the latch-deciding benches that simulate its extracted netlist were run again at their finer settings on the layout of the CI run of 83c18ce (`make convergence CONVERGENCE="resolve memory cal_settle" CORNERS=tt,ss_cold,ff_hot JOBS=2`, and cal_settle again with `JOBS=3` after its step changed). The sign-off figures are those of the CI run.

| Bench | Figure | Corner | Sign-off settings | Finer settings |
|---|---|---|---|---|
| resolve (5 / 2.5 ps) | decision time (ns) | tt, ss_cold, ff_hot | 0.45294, 0.66685, 0.35590 | 0.45280, 0.66678, 0.35576 |
| memory (10 / 5 ps) | spread (mV) | tt, ss_cold, ff_hot | 0.1991, 0.0008, 0.1993 | 0.1991, 0.0008, 0.1992 |
| cal_settle (10 / 5 ps) | gate settling after CAL rises (ns) | tt, ss_cold, ff_hot | 1.0411, 1.8105, 0.75165 | 1.04112, 1.8105, 0.75163 |
| cal_settle | gate settling after CAL falls (ns) | tt, ss_cold, ff_hot | 1.2969, 0.8816, 1.3984 | 1.2970, 0.8817, 1.3983 |

On the extracted comparator the gate settling bench stopped at 20 ps at all three corners with "Timestep too small" at 131 ns, as CAL falls, so its sign-off step is now 10 ps and its finer run 5 ps. Every other figure moves by far less than its margin. The memory thresholds lie on the staircase's 0.1 mV grid, and the finer run moved one threshold at ff_hot by one grid step without changing the spread. The live-line calibrate bench at ss_cold on the drawn comparator at 20 ps (`make convergence CONVERGENCE=calibrate_1010 CORNERS=ss_cold JOBS=1`, 617 CPU-s in the simulators; a first attempt beside other runs hit the 30-minute limit, so the finer calibrate entries of runs/convergence.toml now allow 120 minutes) ended at code 15, -1.127 mV, 0.438 steps, as the sign-off run at 100 ps in the CI run of 83c18ce (code 15, -1.127 mV, 0.438 steps). At tt the idle case (three samples, `make convergence CONVERGENCE=calibrate CORNERS=tt JOBS=3`) ended at codes 14, 13 and 19 with +1.342, +0.220 and -0.671 mV, against +1.343, +0.222 and -0.670 mV at its sign-off step, and the PAM4 case (`make convergence CONVERGENCE=calibrate_pam4 CORNERS=tt JOBS=1`) at code 16 with +1.271 mV, as at its sign-off step. The idle and PAM4 cases were not run at a finer step at ss_cold or ff_hot on the drawn comparator.

The converter runs the schematic comparators with the drawn wiring as loads. At trtol=0.5 (`make convergence CONVERGENCE=converter CORNERS=tt,ss_cold,ff_hot JOBS=3`, 1,057 to 1,114 s wall a corner) its 100 ramp codes and 24 hop codes were the same sample for sample as in the CI run of 83c18ce at every corner, with the same one decision against the chain at ff_hot (comparator 15), power within 0.004 mW and chain gains within 0.2. The make target ends in an error because `signoff sim` judges the power row at every corner it runs.

The clock tree bench runs the schematic StrongARM, which doubled in size. At 2.5 ps (`make convergence CONVERGENCE=clock_tree CORNERS=tt,ss_cold,ff_hot JOBS=3`) it gave a skew of 0.915, 0.900 and 0.948 ps and a hold window of 352.21, 551.01 and 270.55 ps, against 0.898, 0.899 and 0.976 ps and 352.27, 551.06 and 270.62 ps at 5 ps in the CI run of 83c18ce.

## On the netlist of e528508

After the input switch's well ties were widened to 20 µm, the finer runs of the short latch-deciding benches were repeated at every corner on the netlist of the CI run of e528508 (`make convergence CONVERGENCE=memory CORNERS=tt,ss_cold,ff_hot JOBS=3` and `make convergence CONVERGENCE="resolve clock_tree cal_settle" CORNERS=tt,ss_cold,ff_hot JOBS=2`, with the converter's finer runs beside them). The sign-off figures are those of that CI run.

| Bench | Figure | Corner | Sign-off settings | Finer settings |
|---|---|---|---|---|
| resolve (5 / 2.5 ps) | decision time (ns) | tt, ss_cold, ff_hot | 0.34190, 0.49683, 0.27037 | 0.34179, 0.49675, 0.27007 |
| clock_tree (5 / 2.5 ps) | latch clock skew (ps) | tt, ss_cold, ff_hot | 0.896, 0.902, 0.954 | 0.912, 0.892, 0.947 |
| clock_tree | THERM hold window (ps) | tt, ss_cold, ff_hot | 343.05, 533.99, 263.25 | 343.07, 533.95, 263.17 |
| cal_settle (20 / 10 ps) | gate settling after CAL rises (ns) | tt, ss_cold, ff_hot | 0.8606, 1.4813, 0.6270 | 0.8606, 1.4814, 0.6272 |
| cal_settle | gate settling after CAL falls (ns) | tt, ss_cold, ff_hot | 1.5850, 1.2229, 1.6045 | 1.5851, 1.2234, 1.6045 |
| memory (10 / 5 ps) | threshold after one opposite decision (mV) | tt, ss_cold, ff_hot | 200.1505, 200.1951, 200.1084 | 200.1505, 200.1951, 200.1084 |
| memory | spread (mV) | tt, ss_cold, ff_hot | 0.0010, 0.0009, 0.0009 | 0.0010, 0.0009, 0.0009 |

Every figure moves by far less than its margin to the limit.

## Converter

### Where the time goes

We ran the first 24 ns of the first cut's converter deck at tt under four settings at the same time. Each run was a copy of the deck with `rusage all` after the transient and comparator 12's latch nodes saved, run through `signoff sim`. The analysis time is the one that `rusage` prints.

| Solver and step | Accepted points | Rejected points | Newton iterations | Analysis time (s) | Largest step across a latch edge (ps) | Points within 220 ps of the edge |
|---|---|---|---|---|---|---|
| Sparse, trtol=7, `tran 100p` (first cut) | 588 | 139 | 3468 | 270 | 84 | 3 |
| KLU, trtol=7, `tran 100p` | 590 | 141 | 3435 | 101 | 84 | 3 |
| KLU, trtol=1, `tran 100p` | 1210 | 400 | 6251 | 176 | 29 | 16 |
| KLU, trtol=7, 10 ps maximum step | 2547 | 0 | 8570 | 242 | 10 | 22 |

Almost all of the time goes into Newton iterations, at about 28 ms each on this deck, and with KLU three quarters of that is device evaluation. KLU takes the same points as Sparse and cuts the factor time from 87 s to 12 s, so it is 2.7 times faster on this deck with the same waveforms (power 32.071 mW in both). Reading the netlist and expanding the subcircuits adds 26 s to every run.

At the default trtol the step across every latch clock edge was 84 ps. Comparator 12's decision time (from its clock edge to 0.9 V between the regenerative nodes) then differed by up to 183 ps from the 10 ps run, while trtol=1 came within 0.9 ps of it. The 10 ps maximum step costs 1.37 times as many iterations as trtol=1, because it forces small steps through the whole cycle. The 20 ns before the ramp, 7% of the transient, was later cut to 6 ns (below).

### Settings and results

The converter deck ran `.options klu trtol=1` with `tran 100p 276n` for the table below (now `tran 100p 262n`, see the shorter lead-in), and the finer run takes trtol=0.5 on the same netlist (`FINER_converter`).

At every corner both settings read the same 100 ramp codes, the same 24 hop codes and the same checked latch decisions, with none against its chain output. Power agreed within 0.005 mW against the 40 mW limit, and the post script's chain gains (slope of the third preamplifier's output against the input at each crossing) within 0.1.

| Corner | Settings | Codes present | Code decreases | Hop errors | Decision errors | Power (mW) | Chain gain, comparators 1, 8 and 12 to 15 | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | trtol=1 (sign-off) | 16 | 0 | 0 | 0 of 744 | 31.866 | 33.4 to 33.9 | 2055 |
| tt | trtol=0.5 | 16 | 0 | 0 | 0 of 744 | 31.862 | 33.4 to 33.9 | 2500 |
| tt | Sparse, trtol=7 (first cut) | 16 | 1 | 0 | 6 of 744 | 31.915 | 33.6 to 34.1 | 2710 |
| ss_cold | trtol=1 (sign-off) | 16 | 0 | 0 | 0 of 743 | 21.196 | 42.2 to 44.7 | 2125 |
| ss_cold | trtol=0.5 | 16 | 0 | 0 | 0 of 743 | 21.196 | 42.1 to 44.8 | 2285 |
| ff_hot | trtol=1 (sign-off) | 16 | 0 | 0 | 0 of 744 | 49.066 | 26.5 to 26.8 | 1980 |
| ff_hot | trtol=0.5 | 16 | 0 | 0 | 0 of 744 | 49.061 | 26.5 to 26.8 | 2170 |

The same deck at the first cut's settings (a copy without the `.options` line) read 11 12 11 12 near comparator 12 again, and six latch decisions against the chain output, one or two each in comparators 1, 8, 12, 13 and 15, so the decision row catches the fault that the ramp's codes only sometimes show. The first cut's deck, with the Sparse solver, the default trtol and a 232 ns transient, took 2180 to 2350 s a corner, so the hops and decision checks now ride on the ramp's transient for about the CPU that the ramp alone used to cost, and the separate code-hop deck (880 to 915 s a corner) is gone.

### After the switch and preamplifier changes

The calibration switch on the signal gates and the preamplifier with narrow loads changed the converter's netlist, so its finer run was repeated at tt (`make convergence CONVERGENCE=converter CORNERS=tt JOBS=1`, run at low priority beside the CI run, about 3,000 CPU-s). Against the converter of the CI run of 8b1813b at sign-off settings it read the same 100 ramp codes, the same 24 hop codes and no latch decision against the chain output in 744, with power 31.886 against 31.890 mW and the chain gains within 0.1. The finer run was not repeated at ss_cold and ff_hot.

### Shorter lead-in

The ramp, the hops and the transient now start 14 ns earlier: the inputs hold their first level for 6 ns (three sampling edges) instead of 20 ns, and `tran 100p 262n` replaces `tran 100p 276n`. The operating point already holds the bias, references and ladder at their settled values, and the first threshold is crossed about 12 ns into the ramp. The settings are unchanged. We ran the deck before and after on the same netlist at every corner, with the input switch's 20 µm well ties in both (`signoff sim -j 3 signoff/levcal4.toml converter --corner tt,ss_cold,ff_hot` after; before, the same at tt and `-j 2` at ss_cold and ff_hot on a work tree of the previous commit with the same circuit change, all six runs at once on the eight cores with three other runs beside them):

| Corner | Lead-in (ns) | Ramp codes | Hop codes | Decision errors | Power (mW) | Wall time (s) |
|---|---|---|---|---|---|---|
| tt | 20 | 16 present, 0 decreases | 0 wrong of 24 | 0 of 744 | 31.8899 | 2147 |
| tt | 6 | identical to the 20 ns run | identical | 0 of 744 | 31.8900 | 2032 |
| ss_cold | 20 | 16 present, 0 decreases | 0 wrong of 24 | 0 of 743 | 21.2144 | 2172 |
| ss_cold | 6 | identical to the 20 ns run | identical | 0 of 743 | 21.2144 | 2132 |
| ff_hot | 20 | 16 present, 0 decreases | 0 wrong of 24 | 0 of 744 | 49.1005 | 2047 |
| ff_hot | 6 | identical to the 20 ns run | identical | 0 of 744 | 49.1007 | 1970 |

"Identical" means the 100 ramp codes and the 24 hop codes are the same sample for sample. The runs saved 40 to 115 s a corner, less than the 5% of the transient that was cut would suggest, because the six runs shared the cores with others. The finer run at trtol=0.5 was then repeated on the deck with the shorter lead-in (below).

### On the netlist of e528508

`make convergence CONVERGENCE=converter CORNERS=tt,ss_cold,ff_hot JOBS=3` ran trtol=0.5 on the netlist and deck of the CI run of e528508, beside the other finer runs of this section. The make target ends in an error because `signoff sim` judges the tt-only power row at every corner it runs (49.1 mW at ff_hot); the figures are what the runs printed.

| Corner | Settings | Ramp and hop codes | Decision errors | Power (mW) | Chain gain, comparators 1, 8 and 12 to 15 | Wall time (s) |
|---|---|---|---|---|---|---|
| tt | trtol=1 (CI run) | 16 present, 0 decreases, 0 hop errors | 0 of 744 | 31.890 | 33.6 to 34.1 | 1464 to 1575 (the three corners) |
| tt | trtol=0.5 | identical | 0 of 744 | 31.887 | 33.5 to 34.0 | 2355 |
| ss_cold | trtol=1 (CI run) | 16 present, 0 decreases, 0 hop errors | 0 of 743 | 21.214 | 39.2 to 40.4 | |
| ss_cold | trtol=0.5 | identical | 0 of 743 | 21.215 | 38.9 to 40.4 | 2369 |
| ff_hot | trtol=1 (CI run) | 16 present, 0 decreases, 0 hop errors | 0 of 744 | 49.101 | 28.0 to 28.4 | |
| ff_hot | trtol=0.5 | identical | 0 of 744 | 49.095 | 28.0 to 28.4 | 2178 |

"Identical" means the same 100 ramp codes and 24 hop codes, sample for sample. The chain gains that the post script fits agree within 0.3.

## Memory

The memory bench runs `tran 10p` in both of its transients, and the finer run takes `tran 5p` (`FINER_memory`).

The bench's coarse stage centres the fine staircase, so the finer run's staircase could in principle sit elsewhere. At every corner both runs centred it in the same place, and every threshold came out identical.

| Corner | Settings | After a run of 0s (mV) | After a run of 1s (mV) | After one opposite decision (mV) | spread_mv | CPU (s) |
|---|---|---|---|---|---|---|
| tt | `tran 10p` (sign-off) | 200.117 | 200.117 | 200.217 | 0.10 | 115 |
| tt | `tran 5p` | 200.117 | 200.117 | 200.217 | 0.10 | 155 |
| ss_cold | `tran 10p` (sign-off) | 200.185 | 200.185 | 200.485 | 0.30 | 85 |
| ss_cold | `tran 5p` | 200.185 | 200.185 | 200.485 | 0.30 | 145 |
| ff_hot | `tran 10p` (sign-off) | 200.182 | 200.182 | 200.082 | 0.10 | 85 |
| ff_hot | `tran 5p` | 200.182 | 200.182 | 200.082 | 0.10 | 155 |

The staircase moves 0.1 mV a cycle at the pins, so each threshold is known to 0.1 mV and a spread of 0.1 mV is one step. The CPU is over the 60 s that we aimed for, mostly because the coarse stage and the three staircases need 288 ns of transient at a 10 ps step.

The table above was made before the bench centred its staircase from the source-to-pin ratio (see the latch failure notes). The fine staircase's grid moved with the new centre, so we ran both settings again on the current deck, `signoff sim -j 1 signoff/levcal4.toml memory --corner tt,ss_cold,ff_hot --out build/signoff/cx_memory.signoff` (422 CPU-s for the three) against `make convergence CONVERGENCE=memory CORNERS=tt,ss_cold,ff_hot JOBS=3` (681 CPU-s). Every threshold came out identical.

| Corner | After a run of 0s (mV) | After a run of 1s (mV) | After one opposite decision (mV) | spread_mv, 10p and 5p |
|---|---|---|---|---|
| tt | 200.1495 | 200.1495 | 200.1495 | 0 |
| ss_cold | 200.1941 | 200.1941 | 200.4941 | 0.30 |
| ff_hot | 200.1081 | 200.1081 | 200.1081 | 0 |

At ff, 1.98 V, 85 °C with resistors and capacitors high, a copy of the crossing's deck at `tran 5p` gave the same thresholds as at 10 ps (200.2468, 200.2468 and 201.2468 mV, 234 against 134 CPU-s), so the 1.0 mV spread recorded there for the corner crossings is not a time-step effect.

After the preamplifier's overload recovery was made faster, the three cases land on the same staircase level at every corner. At tt both settings give 200.15 mV for all three thresholds (`signoff sim signoff/levcal4.toml memory --corner tt`, 95 CPU-s, against `make convergence CONVERGENCE=memory CORNERS=tt JOBS=1`, 183 CPU-s with make and signoff). After the input switch's well ties were widened to 20 µm, both settings were run again at every corner ("On the netlist of e528508").

## Resolve

The resolve bench runs `tran 5p 16n`, and the finer run takes `tran 2.5p 16n` (`FINER_resolve`). The decision time moved by at most 0.32 ps against its 0.9 ns limit.

| Corner | t_valid_ns at 5 ps | t_valid_ns at 2.5 ps |
|---|---|---|
| tt | 0.3411 | 0.3409 |
| ss_cold | 0.49535 | 0.49527 |
| ff_hot | 0.26987 | 0.26955 |

## Clock tree

The clock tree bench runs `tran 5p 4.5n`, and the finer run takes `tran 2.5p 4.5n` (`FINER_clock_tree`). Its figures moved by at most 0.04 ps against limits of 5 ps (skew) and 100 ps (hold window), so the step stays.

The deck now also runs `.options klu`. On the same netlist at all three corners (`signoff sim -j 3 signoff/levcal4.toml clock_tree --corner tt,ss_cold,ff_hot`, with and without the option) KLU gave every figure within 0.01 ps of the default solver (skew 0.896, 0.902 and 0.954 ps, hold window 343.05, 533.99 and 263.25 ps) for 179 CPU-s against 373 for the three corners together. KLU did nothing for the reference settling bench (172 against 163 CPU-s for its three corners), so that deck keeps the default solver.

| Corner | Settings | skew_ps | hold_window_ps | CPU (s) |
|---|---|---|---|---|
| tt | `tran 5p` (sign-off) | 0.896 | 343.04 | 120 |
| tt | `tran 2.5p` | 0.912 | 343.07 | 180 |
| ss_cold | `tran 5p` (sign-off) | 0.902 | 533.99 | 95 |
| ss_cold | `tran 2.5p` | 0.892 | 533.95 | 170 |

The table above was made with the default solver. With KLU in both decks, `make convergence CONVERGENCE="clock_tree cal_settle" CORNERS=tt,ss_cold,ff_hot JOBS=3` gave a skew of 0.912, 0.892 and 0.947 ps and a hold window of 343.07, 533.95 and 263.17 ps at tt, ss_cold and ff_hot, against 0.896, 0.902 and 0.954 ps and 343.05, 533.99 and 263.25 ps at the sign-off step.

## Gate settling

The gate settling bench (cal_settle) runs `tran 20p 250n`, and the finer run takes `tran 10p 250n` (`FINER_cal_settle`). It rests on no latch decision, but the comparator is clocked through it for the kickback. Since the calibration switch moved to the signal gates, the bench times the DDA input (each signal gate against its own tap) after CAL rises and the signal gates' return to the line after CAL falls.

| Corner | cal_settle_ns, 20p / 10p | line_settle_ns, 20p / 10p |
|---|---|---|
| tt | 0.58816 / 0.58843 | 1.4432 / 1.4430 |
| ss_cold | 0.97290 / 0.97296 | 0.9577 / 0.9581 |
| ff_hot | 0.52356 / 0.52388 | 1.4562 / 1.4564 |

The times move by at most 0.4 ps against the 80 ns limit, so the step stays. The sign-off settings took 162 CPU-seconds for the three corners (`signoff sim -j 2 signoff/levcal4.toml cal_settle --corner tt,ss_cold,ff_hot`, user and system time of the whole command), and the finer run 276 s (`make convergence CONVERGENCE=cal_settle CORNERS=tt,ss_cold,ff_hot JOBS=3`).

## Calibrate

The calibrate bench runs calibration, the latch ramp and the step ramps in one transient with `.options klu` and a largest step of 200 ps (`tran 2e-10`). Its finer run (`python3 benches/calibrate.py --finer`) is the same deck with a largest step of 20 ps. The deck holds XSPICE bridges and the d_cosim logic. Over the first 200 ns of an earlier version of the deck, ngspice took exactly the same time points under trtol=1 and trtol=7, both at a 100 ps and at a 1 ns largest step, while the same circuit without the XSPICE parts took 6229 points at trtol=1 against 4332 at trtol=7. So the step here follows the sources' breakpoints and the largest step, and the tolerance is no handle on it.

The finer run was made by `make convergence CONVERGENCE=calibrate CORNERS=tt JOBS=3`, against `signoff sim -j 3 signoff/levcal4.toml calibrate --corner tt,ss_cold,ff_hot --out build/signoff/cal` for the sign-off settings. Both ran the bench's three samples at tt on the same netlists and seeds.

| Sample | Code, 200 ps / 20 ps | Residual (mV), 200 ps / 20 ps | Residual (steps), 200 ps / 20 ps | Time points, 200 ps / 20 ps | CPU (s), 200 ps / 20 ps |
|---|---|---|---|---|---|
| 1 | 11 / 11 | -0.7651 / -0.7656 | 0.3277 / 0.3279 | 32615 / 84366 | 127 / 279 |
| 2 | 17 / 17 | -1.1816 / -1.1809 | 0.4648 / 0.4645 | 32612 / 84073 | 126 / 277 |
| 3 | 13 / 13 | +0.4976 / +0.4977 | 0.1843 / 0.1843 | 32375 / 84200 | 125 / 279 |

`make convergence CONVERGENCE=calibrate CORNERS=ss_cold,ff_hot JOBS=3` repeated the check at the other two corners against the same sign-off run.

| Corner | Sample | Code, 200 ps / 20 ps | Residual (mV), 200 ps / 20 ps | CPU (s), 200 ps / 20 ps |
|---|---|---|---|---|
| ss_cold | 1 | 11 / 11 | +0.3766 / +0.3769 | 116 / 283 |
| ss_cold | 2 | 17 / 17 | -0.9310 / -0.9336 | 119 / 278 |
| ss_cold | 3 | 13 / 13 | +0.5011 / +0.5012 | 120 / 279 |
| ff_hot | 1 | 12 / 12 | +0.2852 / +0.2853 | 127 / 251 |
| ff_hot | 2 | 17 / 17 | -1.1311 / -1.1297 | 125 / 249 |
| ff_hot | 3 | 13 / 13 | +0.2992 / +0.2992 | 128 / 246 |

Every code is identical, and the residuals agree within 0.003 mV (0.001 steps), far inside a tenth of the one-step limit. The step from the chain crossings agreed to 0.1 µV. We also ran the deck of sample 1 by hand with the first cut's solver and step (Sparse, `tran 100p`). It gave code 11 and flip points within 0.1 µV of the sign-off run, at 153 CPU-s against 127.

### On the netlist of e528508

The idle case was run again at 20 ps on the netlist of the CI run of e528508, with the same three samples a corner (`make convergence CONVERGENCE=calibrate CORNERS=tt,ss_cold,ff_hot JOBS=5`, beside the converter's finer runs). The 200 ps figures are those of that CI run.

| Corner | Sample | Code, 200 ps / 20 ps | Residual (mV), 200 ps / 20 ps | CPU (s), 200 ps / 20 ps |
|---|---|---|---|---|
| tt | 1 | 12 / 12 | +0.0184 / +0.0186 | 105 / 205 |
| tt | 2 | 11 / 11 | -0.6165 / -0.6158 | 109 / 213 |
| tt | 3 | 17 / 17 | +0.2654 / +0.2650 | 109 / 206 |
| ss_cold | 1 | 12 / 12 | -0.2770 / -0.2868 | 105 / 211 |
| ss_cold | 2 | 11 / 11 | -0.5753 / -0.5753 | 113 / 191 |
| ss_cold | 3 | 17 / 17 | -1.0122 / -1.0116 | 88 / 219 |
| ff_hot | 1 | 12 / 12 | +0.1093 / +0.1092 | 92 / 224 |
| ff_hot | 2 | 11 / 11 | -0.3652 / -0.3657 | 96 / 229 |
| ff_hot | 3 | 16 / 16 | -1.1533 / -1.1533 | 91 / 227 |

Every code is identical and the residuals agree within 0.01 mV (0.004 steps).

## Calibrate on a live line

The two live-line cases of the calibrate bench (`--line 1010` and `--line pam4`) run the same deck as the idle case with the line's pattern in the input sources, at the same largest step of 200 ps, and their finer runs take 20 ps (`--finer`, entries calibrate_1010 and calibrate_pam4 of runs/convergence.toml). Both run the nominal comparator.

With the calibration switch on the signal gates both cases pass, and the finer runs give the same code and the same residual within 0.002 mV. The sign-off settings were run with `signoff sim -j 4 signoff/levcal4.toml calibrate_1010 calibrate_pam4 --corner tt,ss_cold,ff_hot`, the finer ones with `make convergence CONVERGENCE=calibrate_1010 CORNERS=tt,ss_cold JOBS=2` and `make convergence CONVERGENCE=calibrate_pam4 CORNERS=tt`. The machine was shared with other runs, so the CPU figures are high.

| Bench | Corner | Code, 200 ps / 20 ps | Residual (mV), 200 ps / 20 ps | CPU (s), 200 ps / 20 ps |
|---|---|---|---|---|
| calibrate_1010 | tt | 16 / 16 | +1.1705 / +1.1710 | 357 / 587 |
| calibrate_1010 | ss_cold | 16 / 16 | +1.0777 / +1.0788 | 374 / 590 |
| calibrate_pam4 | tt | 16 / 16 | +1.1704 / +1.1712 | 182 / 306 |

The idle line gives +1.1703 mV at tt with the same comparator, so neither pattern moves the result by more than a microvolt at the sign-off step.

With the first cut's switch on the reference side both cases failed at both steps with the same codes (0 and 0 with CAL_ERROR on the 1010 line at tt and ss_cold, 10 and 10 at ff_hot, 11 and 11 on PAM4 at tt, against 16 on an idle line). On the 1010 line the sign-off step rejected 18743 of 97707 time points at tt, against 9951 of 181376 at 20 ps.

A copy of that version with 0 V in place of the 1010 pattern stopped at once in its finer run with "Timestep too small" at 81.975 ns, the third falling edge of CLKDIV and the logic clock, and ran through once CLKDIV and the logic clock had 100 ps edges in place of 50 ps. Every run with a pattern on the line went through at both steps, so the bench keeps its 50 ps edges.

### After the 20 µm well ties

With the input switch's well ties widened to 20 µm, the 1010 line at the sign-off step of 200 ps ended at code 15 at tt and ff_hot, one code below the idle line. The finer run at 20 ps ended at code 16 at every corner, as on the idle line, so the code 15 came from the step: the line's edges and the latch clock fall in the same 200 ps steps, and one vote near the comparator's null went the other way. We ran the same deck at 100 and 50 ps largest steps on work trees of b1428be with only that number changed (`signoff sim -j 3 signoff/levcal4.toml calibrate_1010 --corner tt,ss_cold,ff_hot` in each), and the finer run with `make convergence CONVERGENCE=calibrate_1010 CORNERS=tt,ss_cold,ff_hot JOBS=3` and `make convergence CONVERGENCE=calibrate_pam4 CORNERS=tt`. Up to eight runs shared the eight cores, so the CPU figures are high.

| Bench | Corner | Code at 200 / 100 / 50 / 20 ps | Residual (mV) at 200 / 100 / 50 / 20 ps | CPU (s) at 200 / 100 / 50 / 20 ps |
|---|---|---|---|---|
| calibrate_1010 | tt | 15 / 16 / 16 / 16 | -1.2288 / +1.1683 / +1.1682 / +1.1683 | 254 / 271 / 315 / 381 |
| calibrate_1010 | ss_cold | 16 / 16 / 16 / 16 | +1.0784 / +1.0799 / +1.0799 / +1.0792 | 244 / 263 / 321 / 380 |
| calibrate_1010 | ff_hot | 15 / 16 / 16 / 16 | -1.2381 / +1.2633 / +1.2634 / +1.2632 | 230 / 253 / 319 / 385 |
| calibrate_pam4 | tt | 16 / - / - / 16 | +1.1682 / - / - / +1.1683 | 120 / - / - / 165 |

The 200 ps figures are those of the CI run of b1428be. Both live-line cases now run at a largest step of 100 ps, which gives the 20 ps codes and residuals within 0.001 mV at every corner for about 10% more CPU; the idle case keeps 200 ps, where its finer runs agree (above). Both live-line rows were met at 200 ps too, but their figures rested on a decision taken inside one step.


## Agreement and the model's memory deck

The agreement bench reads every code transition of the whole macro from D, so it rests on fifteen latches deciding near their thresholds. It runs the converter's settings (KLU, trtol=1). `make convergence CONVERGENCE="agreement model" CORNERS=tt` on the netlist of 950363e ran it again at trtol=0.5: every comparator's six codes came out identical, and so did the largest error (2.504 mV), at 886 CPU-s against 649.

The model bench measures the latch memory on its own short staircase at a 10 ps maximum step, and `--finer` halves it. At tt (the same command, with the model bench of 950363e) the thresholds after a run of 0s, a run of 1s and one opposite decision moved by less than 0.1 µV and the spread read 0.099198 mV against 0.099195 mV, with the same yield (100%) and lowest SNDR (24.108 dB). The same deck alone at 5 ps gave the same spreads at ss_cold (0.00081 mV) and ff_hot (0.0992 mV). The sine check (doc/sndr_check.md) runs the agreement's settings and was not repeated finer.
