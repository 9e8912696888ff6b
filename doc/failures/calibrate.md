# calibrate bench failures

## Logic not found by d_cosim

The first deck named the compiled logic by its absolute path. ngspice lowercases the netlist, so Icarus looked for a path that did not exist and the log said "Unable to open input file", followed by "mismatched XSPICE/co-simulator input counts: 4/0". The transient still ran to its end with every bridge output undefined, and done never rose. The deck now names the logic by a lowercase path relative to the run folder, and the bench fails on either message.

## Threshold sweeps that did not converge

Under `signoff sim -j 2 signoff/levcal4.toml calibrate --corner tt` every point of the threshold sweeps needed dynamic gmin stepping, and each sample spent over three minutes of CPU in the sweeps before it was stopped. The same deck run by hand took 5.7 s. The difference is the ngspice init that signoff passes on through SPICE_USERINIT_DIR, which selects HSPICE compatibility (ngbehavior=hsa); with that init the hand run needed gmin stepping at every point too. The bench then gave both of its decks a plain init with one thread and narrowed the sweeps to 25 mV either side of the threshold. That workaround was itself a fault, described below, and the sweeps are gone.

## Sweep limits lost after the first sweep

The sweep limits were first kept as vectors and passed to `dc` as $&start. Vectors belong to the plot that was current when they were made, so the second and third sweeps could not find them, stopped with "Bad syntax", and their crossings repeated the first sweep's value (-346.89 mV at all three codes). The limits became control variables, and the bench fails on any error line in the log other than a failed measure, whose missing figure it reports.

## Residual taken from the chain alone

The first cut took the residual from the chain's zero crossing in a DC sweep, which leaves out the StrongARM latch, while the search nulls the whole comparator with the latch included. In `signoff sim -j 2 signoff/levcal4.toml calibrate --corner tt` sample 3 ended at code 15 with a chain residual of -3.02 mV (1.08 steps), although code 16 put the chain within 0.3 mV. The bench now finds the threshold at the calibrated code from a clocked ramp of the input, up and back down. The same run then gave -1.82 mV (0.65 steps) for that sample. The ramp also showed 2.0 to 2.6 mV between the rising and falling flip points at tt, so the comparator remembers its last decision by about one trim step.

## A simulator set-up of its own

The workaround for the sweeps above gave the bench's decks a plain init, while signoff runs every other bench under its own init with HSPICE compatibility (ngbehavior=hsa). The two set-ups draw different mismatch for the same seed, so the comparator that the bench calibrated was not the one that the trim bench and the block benches measure for that seed. We ran one deck of this bench for tt sample 1 by hand under both. Under the sign-off init the search ended at code 11 and the taps' threshold was -348.052 mV. Under the plain init the same deck ended at code 9 with the taps at -348.269 mV, so the offset it trimmed was about two codes (5 mV) away from the sample's own.

The bench now writes no init. Every deck inherits SPICE_USERINIT_DIR from signoff, and the DC sweeps are gone. Calibration, the latch ramp and the trim step now come from one transient, so they see exactly the same sample and bias, and the NBIAS and NREF comparison between runs is no longer needed. After DONE the input ramps up and back down by ±5 mV around the taps' threshold, 0.2 mV a sample, with CAL low and the code held. The sample clock then stops and the bench's wrapper of the logic sets codes c-1 and c+1 in turn, while a slow ramp finds the chain's zero crossing at each, as in the trim bench. One small deck is run first, an operating point of the termination and ladder alone, which gives the centre of the ramps and the source-to-pin ratio. It only places the ramps, and no figure comes from it.

The latch ramp now shows 0.25 to 0.52 mV between the rising and falling flip points over the nine samples of the three corners. We have not rerun the first cut's decks to find which change removed the 2.0 to 2.6 mV noted above.

## Residual on one side of zero

The search keeps the last code whose majority vote is 1, so it ends at the largest code whose threshold lies below zero, and the threshold sits between one step below zero and zero. In the design review of the first cut, nine samples at tt with seeds outside the bench's own three ended at -2.69 to -0.10 mV, all below zero, the worst at 0.98 steps against the limit of 1.

The trim DAC now has a centring unit (see the trim DAC notes) that lowers the threshold by half a step while CAL is high and has no differential effect while CAL is low. The search then ends with the CAL-mode threshold between one step below zero and zero, and so with the normal-mode threshold within half a step of zero. `signoff sim -j 3 signoff/levcal4.toml calibrate --corner tt,ss_cold,ff_hot --out build/signoff/cal` gave these residuals.

| Corner | Sample | Code | Residual (mV) | Step (mV) | Residual (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 11 | -0.765 | 2.335 | 0.328 | 127 |
| tt | 2 | 17 | -1.182 | 2.542 | 0.465 | 126 |
| tt | 3 | 13 | +0.498 | 2.700 | 0.184 | 125 |
| ss_cold | 1 | 11 | +0.377 | 2.156 | 0.175 | 116 |
| ss_cold | 2 | 17 | -0.931 | 2.426 | 0.384 | 119 |
| ss_cold | 3 | 13 | +0.501 | 2.611 | 0.192 | 120 |
| ff_hot | 1 | 12 | +0.285 | 2.627 | 0.109 | 127 |
| ff_hot | 2 | 17 | -1.131 | 2.790 | 0.405 | 125 |
| ff_hot | 3 | 13 | +0.299 | 2.933 | 0.102 | 128 |

To see the centring alone, we ran the bench at tt on a copy of the project in which XSC's gate was tied to VSS, which keeps every device and so every draw. The copy ended at codes 11, 17 and 12 with residuals of -0.765, -1.182 and -2.200 mV (0.328, 0.465 and 0.835 steps). Samples 1 and 2 already sat within half a step below zero, so the half step did not change their codes, while sample 3 moved from code 12 to 13 and from -0.835 to +0.184 steps.

Two more draws at tt, `signoff sim -j 3 signoff/levcal4.toml calibrate --corner tt --seed 2 --out build/signoff/cal_seed2` and the same with `--seed 3`, gave residuals on both sides of zero.

| Seed | Sample | Code | Residual (mV) | Step (mV) | Residual (steps) | CPU (s) |
|---|---|---|---|---|---|---|
| 2 | 20001 | 18 | +1.078 | 2.609 | 0.413 | 137 |
| 2 | 20002 | 19 | +0.169 | 2.420 | 0.070 | 136 |
| 2 | 20003 | 17 | +0.857 | 2.672 | 0.321 | 130 |
| 3 | 30001 | 21 | -0.112 | 2.639 | 0.043 | 144 |
| 3 | 30002 | 15 | +0.342 | 2.686 | 0.127 | 145 |
| 3 | 30003 | 14 | +1.272 | 2.937 | 0.433 | 146 |

Over the nine samples at tt the residual runs from -1.18 to +1.27 mV, at most 0.465 steps, with a mean of +0.24 mV. The mean may hold a small difference between the threshold in CAL mode and in normal operation, which the centring does not see. The CPU of a sample rose from about 125 s to 145 s as the machine's load grew during these runs.

## Calibration on a live link trims to the data

In this version the calibration switch sits on the reference side. While CAL is high it ties each comparator's reference gates to INP and INN, and the signal gates stay on INP and INN. On an idle line both DDA pairs then see zero and the votes read the comparator's offset. With data on the line the reference gates follow it through the switch and their 130 fF MIM capacitors, so what each vote reads depends on the line. The search ends far from the offset, or pegs.

Two cases of the calibrate bench put a live line on the input from time zero until DONE, through the bench's 50 Ω sources and the termination, with the source levels scaled by the divider ratio that the bench measures. After DONE the line gives way to the same measurement ramps as on an idle line.

| Bench | Line during calibration | Logic clock |
|---|---|---|
| calibrate_1010 | 1010 at 500 MBd, ±400 mV at the pins, 50 ps edges on the falling edges of CLK | CLKDIV (CLK/16), rising 1 ns after a CLK edge, so every vote reads the decision taken in the middle of a +400 mV symbol |
| calibrate_pam4 | random PAM4 symbols at 500 MBd (-400, -133, +133 and +400 mV at the pins, seed 4), 50 ps edges on the falling edges of CLK | 100 MHz, as on an idle line |

On CLKDIV the bench keeps every settle wait of levcal4_cal at least as long as the product's default at 100 MHz (2 cycles of 32 ns for the 40 ns bit wait, 3 for the 80 ns waits after CAL rises and before DONE). The vote count stays at 7. Both live rows run the nominal comparator, without mismatch samples.

The live cases were run with `signoff sim -j 2 signoff/levcal4.toml calibrate_1010 calibrate_pam4 --corner tt` and `signoff sim -j 2 signoff/levcal4.toml calibrate_1010 --corner ss_cold,ff_hot`, and the idle line with `signoff sim runs/calibrate_nominal.toml calibrate_nominal --corner tt,ss_cold,ff_hot`, all on the nominal comparator.

| Corner | Line | Code | CAL_ERROR | Residual |
|---|---|---|---|---|
| tt | idle | 16 | low | +1.17 mV (0.47 steps of 2.475 mV) |
| tt | 1010 | 0 | high | about -38 mV (-15.5 steps) |
| tt | PAM4 | 11 | low | about -11 mV (-4.5 steps) |
| ss_cold | idle | 16 | low | +1.08 mV (0.47 steps of 2.310 mV) |
| ss_cold | 1010 | 0 | high | about -36 mV (-15.5 steps) |
| ff_hot | idle | 16 | low | +1.36 mV (0.49 steps of 2.751 mV) |
| ff_hot | 1010 | 10 | low | about -15 mV (-5.5 steps) |

The bench measures the residual with ramps that reach only ±5 mV around the taps' threshold, so every live case above failed with no figure, either on CAL_ERROR or because the comparator did not flip on the ramp. Its residual is estimated from the idle residual at the same corner and the difference of the codes. On the 1010 line at tt and ss_cold every trial code was voted too high, so the search walked down to code 0 and raised CAL_ERROR. Samples 1 and 2 of the mismatch draw at tt (codes 11 and 17 on an idle line) also ended at code 0 with CAL_ERROR under the 1010 line. That run had two samples on the row (`signoff sim -j 2 signoff/levcal4.toml calibrate_1010 --corner tt`) and a copy of the bench that kept the product's settle waits in CLKDIV cycles (4, 8 and 8).

To check that the bench's own CLKDIV timing is not the cause, we ran `signoff sim signoff/levcal4.toml calibrate_1010 --corner tt` on a copy of the project whose bench puts 0 V on the line in place of the 1010 pattern, with the logic still on CLKDIV. It ended at code 16 with +1.1704 mV (0.4729 steps) for 267 CPU-s, against code 16 and +1.1703 mV with the 100 MHz logic, so the logic clock and the shorter settle waits in CLKDIV cycles leave the idle result where it was.

Both rows failed on the reference-side switch, which is what they are for. The fix is the switch on the signal gates (the cal_switch failure notes), with the input switches open and the signal gates on their own taps while CAL is high. With it, both cases end where the idle line does, at every corner (`signoff sim -j 4 signoff/levcal4.toml calibrate_1010 calibrate_pam4 --corner tt,ss_cold,ff_hot`):

| Corner | Line | Code | Residual | CPU (s) |
|---|---|---|---|---|
| tt | 1010 | 16 | +1.1705 mV (0.473 steps) | 357 |
| ss_cold | 1010 | 16 | +1.0777 mV (0.467 steps) | 374 |
| ff_hot | 1010 | 16 | +1.3617 mV (0.495 steps) | 375 |
| tt | PAM4 | 16 | +1.1704 mV (0.473 steps) | 182 |
| ss_cold | PAM4 | 16 | +1.0783 mV (0.467 steps) | 160 |
| ff_hot | PAM4 | 16 | +1.3615 mV (0.495 steps) | 147 |

The PAM4 row holds at tt only; the other two corners ran because the command named them.

## A 1010 line at ss_cold with the faster preamplifier

The CI run of 8b1813b, the first with the switch on the signal gates and the faster preamplifier together, ended calibrate_1010 at ss_cold at code 17 with +3.57 mV (1.47 steps), against code 16 and +1.08 mV for the same nominal comparator on an idle line (`signoff sim runs/calibrate_nominal.toml calibrate_nominal --corner ss_cold`). At tt the live line left the result at code 16 and at ff_hot moved it to code 15 (-1.24 mV, 0.47 steps). With the first preamplifier the same switch had ended within a microvolt of the idle line at every corner.

We reran that run's deck by hand with the signal gates, the DDA and the chain output saved. While CAL is high every line edge still reaches the held gates. Gate A (on tap 1) jumps by about 22 to 25 mV, overshoots by 4 to 5 mV the other way and decays with a time constant of roughly 0.25 ns, so about 0.2 mV is left at the next sampling edge 1 ns later. Gate B (on tap 15) jumps by 7 to 14 mV and settles faster. The chain output at the sampling edges then alternates with the pattern (between about -290 and +85 mV at code 17, whose threshold in CAL mode lies 2.4 mV above zero), and the latch decides 1 and 0 in turn at codes 16 and 17. Because every vote is taken at the same phase of the pattern, the search reads code 17 as below zero and keeps it. So the coupling left with the well switched is about twice what the plan assumed (0.06 of a line edge on gate A instead of 0.03), and the faster chain now carries its tail to the decision. The row stood open in signoff/pending until the change below. These runs were at the bench's 200 ps step, and the 4 µm design was not run at a finer step, so how much of the 1.47 steps the step itself added is not known; the disturbance on gate A was seen in the waveforms of the hand run above.

A copy of that deck with the two well ties to VDD (XWVP and XWVN in the calibration switch) at 20 µm in place of 4 µm ended at code 16 with +1.08 mV (0.46 steps of 2.34 mV), as on an idle line. The weak tie lets each line edge move the input switch's well, which then couples onto the held gate through the gate-side junction. That was the third attempt on this row, after the reference-side switch and the switch on the signal gates with 4 µm ties.

### The 20 µm well ties in the design

The ties are now 20 µm in circuits/cal_switch.spice. We ran both live rows again at every corner, still at the bench's 200 ps largest step (`signoff sim -j 1 signoff/levcal4.toml calibrate_1010 --corner ss_cold`, then `signoff sim -j 3 signoff/levcal4.toml calibrate_1010 calibrate_pam4 --corner tt,ff_hot`):

| Corner | Line | Code | Residual | Trim step | CPU (s) |
|---|---|---|---|---|---|
| tt | 1010 | 15 | -1.2288 mV (0.504 steps) | 2.4363 mV | 283 |
| ss_cold | 1010 | 16 | +1.0784 mV (0.461 steps) | 2.3405 mV | 277 |
| ff_hot | 1010 | 15 | -1.2381 mV (0.469 steps) | 2.6386 mV | 302 |
| tt | PAM4 | 16 | +1.1682 mV (0.479 steps) | 2.4366 mV | 138 |
| ff_hot | PAM4 | 16 | +1.2633 mV (0.479 steps) | 2.6389 mV | 124 |

Every case ends within one step. The idle line leaves this comparator at code 16 at every corner, and the 1010 line at first seemed to move the last vote at tt and ff_hot by one code. The finer run at 20 ps ended at code 16 at every corner, and so did runs at 100 and 50 ps, so that code 15 was a decision inside one 200 ps step, not the circuit. The live-line cases now run at a largest step of 100 ps (the convergence record, "After the 20 µm well ties"), and end at code 16 at every corner. input_ac and cal_settle also ran at the three corners (the calibration switch failure notes give the command), and the converter ran at all three corners with the same ties (the convergence record, "Shorter lead-in"). The PAM4 row holds at tt only; ff_hot ran because the command named it.
