# Time-step convergence

## calibrate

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
