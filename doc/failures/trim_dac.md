# Trim DAC and trim bench failures

## Step 3.2 mV

Units of 0.7/1, and then 1.1/2, both gave a mean step of 3.1 to 3.2 mV in 40-seed runs of the trim bench at typical (scratch, default ngspice compatibility mode). The current of a narrow long unit does not scale with W/L against the 4/0.5 NREF device. A unit of 0.87/2 then gave 3.10 to 3.17 mV under the sign-off environment (`signoff sim signoff/levcal4.toml trim --corner tt`), where it carries 2.0 µA. The unit is now 0.7/2 (1.6 µA), scaled from that measurement.

## Trim bench 20 times slower under the kit's compatibility mode

The first trim bench swept the input with `dc` once per code. It took about 5 s a seed in the default ngspice mode, but under `set ngbehavior=hsa`, which the sign-off environment uses for sky130, each 25-point sweep took about 20 s, so 40 seeds would have needed over an hour a corner. The two modes also gave different mismatch results for the same seed (comparator 8 at code 15: -6.1 mV against +14.5 mV), so figures from the default mode are not used.

The bench now solves the operating point once a sample and steps through the codes in one transient, with a slow input ramp for each code. This takes about 4 s a seed under hsa.

## Step spread over the corners

With the 0.7/2 unit, `signoff sim signoff/levcal4.toml trim` gave a mean step of 2.01 to 2.07 mV at ss_cold, 2.56 to 2.62 mV at typical and 3.26 to 3.32 mV at ff_hot, so ff_hot missed the 3 mV limit. The step is the unit current over the gain in front of the DAC, and both move with the corner. The larger part was the unit itself. A 0.7 um wide device is narrow enough for the narrow-width effect to move its current against the 5/1 NREF device by about 14% either way (operating-point runs of the mirror alone, 20 uA in the NREF device: 0.068, 0.079 and 0.090 of it at ss_cold, tt and ff_hot). A 1.5/5 unit holds the same share within 1% (0.0791, 0.0797, 0.0803), and 2/6 within 2%.

The units are now 1.5 um wide, one instance a bit with m and mult, and 5.4 um long to centre the step. With the 1.5/5 unit the trim bench gave 2.46 to 2.49 mV at ss_cold, 2.64 to 2.66 mV at typical and 2.96 to 2.99 mV at ff_hot, which still sat at the upper limit because the chain's gain is lowest at ff_hot. The longer unit carries about 7% less. The wider, longer units put about 25 pF more gate on NREF, so the trim reference's OTA tail was doubled to keep its start-up time (see the trim_ref notes).

## Code 0 outside the ramp at ff_hot

A ±48 mV ramp around each code's nominal crossing missed code 0 of one sample at ff_hot (seed 8, comparator 1), because the step there is 30% above nominal. The ramp is now ±64 mV, which costs no extra time because the transient's step count is set by its maximum step.

## Residual on one side of zero after calibration

The search keeps the largest code whose threshold lies below zero, so with a plain DAC every calibrated comparator ended between one step below zero and zero, and the one-step residual budget was spent by construction (see the calibrate notes). The DAC now carries a centring unit, the same 1.5/5.4 device as the LSB unit. One code moves the differential current by two units, so one unit is worth half a step. While CAL is high XSC pulls it from OUTN, which lowers the threshold by half a step. While CAL is low XSV runs it into VDD, where it has no differential effect but keeps NREF's load and the unit's drain where they are. The search then ends with the normal-mode threshold within half a step of zero. trim_dac has CAL and CALB ports for this, which the comparator wires to the same nets as its calibration switch.

The new devices sit at the end of the subcircuit. Added devices can still change the mismatch that a seed draws, so per-sample figures from before this change are not compared with later ones.

With CAL low the trim bench should see no change. `signoff sim signoff/levcal4.toml trim --corner tt --out build/signoff/trim_tt` (154 s, 289 CPU-s) gave the following.

| Comparator | Step (mV) | Range (sigmas) | Offset sigma (mV) |
|---|---|---|---|
| 1 | 2.493 | 6.61 | 6.19 |
| 8 | 2.486 | 7.00 | 5.83 |
| 15 | 2.511 | 5.36 | 7.58 |

The step is where it was (2.48 to 2.50 mV before). The offset sigma and the range in sigmas moved by up to 7%, while their product, the half-range, stays at 40.6 to 40.9 mV. The unit adds no differential current with CAL low, so the most likely cause is that the added devices change the mismatch that each of the 40 seeds draws. We have not rerun the old DAC to confirm it. trim_ref_ac at tt gave a phase margin of 87.6° (87.5° before), and startup at tt settled in 362.5 ns (358 ns before), with 32 units a comparator on NREF.

## Code 0 outside the ramp at ss, 1.62 V, -40 °C, res low

At this crossing `make crossings CROSSINGS=trim JOBS=1` stopped on seed 1 with "comparator 1, code 0: chain output does not cross zero in the sweep". The ramp for code 0 ran from -408 to -293 mV at comparator 1's gates, and the chain was already positive at -408 mV. The sources are set in open circuit for a nominal termination, and with low resistors the pins sit about 4% short of that, which moved comparator 1's ramps up by about 15 mV. The step between codes 15 and 17 of that seed was 3.2 mV, so code 0 fell below the ramp.

The ramp now spans ±96 mV around each code's nominal crossing. At the sign-off corners `signoff sim -j 1 signoff/levcal4.toml trim --corner tt,ss_cold,ff_hot --out build/signoff/cx_trim.signoff` (956 CPU-s for the three) gave 2.487 to 2.513, 2.324 to 2.345 and 2.767 to 2.787 mV of step and 5.36 to 7.00, 5.28 to 6.75 and 5.70 to 7.61 sigma of range at tt, ss_cold and ff_hot, the figures of the CI run with the ±64 mV ramp within 0.01 mV and 0.01 sigma. At ss_cold_rc_low the mean step then came out 2.57 to 2.58 mV.

## Step above 3 mV at ff, 1.62 V, 85 °C, res low

The same make command gave 3.204 to 3.234 mV of step at this crossing, against the 3 mV ceiling, and 3.05 to 3.08 mV after the preamplifier change. The unit current was the same as at ff_hot (1.64 against 1.66 µA in trim_ref_op), so the step rose because the gain in front of the DAC fell with the supply. The constant-gm tails drop from 166 to 147 µA there (see the bias failure notes).

That crossing was the visible end of a wider spread. The gain in front of the DAC rises by about a fifth from 1.62 to 1.98 V at every process corner, while NREF does not move with the supply. With the old DAC the trim bench, run by hand on the old netlist under the ss_cold header and init at 1.98 V, gave 1.90 to 1.93 mV, under the 2 mV floor. A scratch estimate of the step from operating points alone (comparator 8 without mismatch, the move of P1P-P1N from code 15 to code 17 over the gain from a 1 mV input), which came within 0.03 mV of the trim bench at the six corners below, also put ff, 1.98 V, -40 °C, res high at 1.97 mV and ss, 1.62 V, 85 °C, res low at 3.06 mV. No unit size fits all of these into 2 to 3 mV. A unit mirrored from NBIAS would be worse, because a constant-gm tail moves with mobility and with the square of the resistor while the gain hardly does. Against the NREF unit the tail current is 0.70 times its typical ratio at ss_cold and 1.38 times at ff_hot (trim_ref_op).

The units now mirror a local gate, NUNIT, instead of NREF. XBN copies about 4 µA from NREF, and the PMOS mirror XBP1/XBP2 feeds it into a diode of six units (XBD0 to XBD5). The source of that diode, SHIFT, sits on XRS (about 6 kΩ), and XRF feeds SHIFT from VDD through the diode XBF. SHIFT then sits about 60 mV above ground, and 18/420 of any supply change reaches it. The units see this lift on top of the diode's gate voltage, so their current rises by about 15% from 1.62 to 1.98 V. The lift is a resistor ratio and does not move with the resistor corner, which also takes out about half of the unit's dependence on that corner. In the scratch estimate the unit carries 1.40 to 1.65 µA over the six corners, against 1.30 to 1.73 µA for the NREF unit in trim_ref_op.

XBN is 3/4 because longer copies raise the step at ss cold against ff hot, and 3/4 leaves the two balanced. The PMOS mirror is 16/2 so that XBN keeps about 190 mV of saturation margin at ss, 1.62 V. The DAC's ports are unchanged. NREF now carries one 3/4 gate a comparator instead of 33 units, and each comparator draws about 13 µA more (about 0.35 mW for the converter at typical). The same scratch estimate puts the two temperature crossings above at 2.50 and 2.69 mV, and the step at 2.41 to 2.69 mV over nineteen combinations of corner, supply and temperature.

The trim bench gave the following, with `signoff sim -j 1 signoff/levcal4.toml trim --corner CORNER --out build/signoff/trimfix_CORNER` at the sign-off corners, `signoff sim -j 1 runs/crossings.toml trim --corner CORNER --out build/signoff/trimfix_cxN` at the crossings (N = 1, 2, 3 in the order of the table) and `signoff sim -j 1 signoff/levcal4.toml trim --corner ss_cold --at vdd=1.98 --out build/signoff/trimfix_ss_cold_1v98`. The steps before come from the CI run of e528508, from the crossings' second pass and from the run by hand above. CPU is user and system time of the whole run.

| Corner | Step before (mV) | Step (mV) | Range (sigmas) | Offset sigma (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | 2.43 to 2.46 | 2.47 to 2.53 | 5.39 to 5.54 | 7.40 to 7.71 | 138 |
| ss_cold | 2.33 to 2.36 | 2.46 to 2.53 | 5.79 to 6.06 | 7.36 to 7.76 | 173 |
| ff_hot | 2.63 to 2.66 | 2.59 to 2.65 | 5.01 to 5.54 | 7.57 to 8.42 | 149 |
| ff_hot_1v62 | 3.05 to 3.08 | 2.63 to 2.69 | 5.07 to 5.57 | 7.69 to 8.52 | 129 |
| ss_cold_rc_low | 2.57 to 2.62 | 2.48 to 2.57 | 5.57 to 5.69 | 7.41 to 7.77 | 154 |
| ff_hot_rc_high | 2.20 to 2.21 | 2.38 to 2.42 | 5.05 to 5.28 | 7.39 to 7.79 | 151 |
| ss_cold at 1.98 V | 1.90 to 1.93 | 2.38 to 2.43 | 5.61 to 5.89 | 7.18 to 7.61 | 168 |

The calibrate bench (`signoff sim -j 1 signoff/levcal4.toml calibrate --corner CORNER --out build/signoff/trimfix_cal_ss`, and likewise trimfix_cal_tt and trimfix_cal_ff, then at ss_cold once more with `-j 2 --schematic --seed 2 --out build/signoff/trimfix_cal_ss_seed2`) ended 0.14 to 0.51 steps from zero, against one step. Its step is the local one around the final code, from codes c-1 and c+1, and it stays at 2.20 mV or more at ss_cold.

| Corner | Codes | Residual (mV) | Local step (mV) | Residual (steps) |
|---|---|---|---|---|
| tt | 13, 13, 16 | +0.58, +1.23, -0.51 | 2.82, 2.41, 2.28 | 0.21, 0.51, 0.22 |
| ss_cold | 13, 12, 17 | -0.55, -0.90, +0.32 | 2.99, 2.20, 2.27 | 0.18, 0.41, 0.14 |
| ss_cold, seed 2 | 11, 18, 18 | +0.83, +0.62, +0.91 | 2.64, 2.81, 2.52 | 0.31, 0.22, 0.36 |
| ff_hot | 12, 13, 16 | -1.20, +1.05, +1.07 | 2.84, 2.59, 2.45 | 0.42, 0.41, 0.44 |

The offset sigma went from 5.96 to 7.88 mV in the CI run to 7.18 to 8.52 mV, and the range in sigmas fell with it, while the half-range stayed near 40 mV. The added devices change the mismatch that every later device draws for a given seed. The trim bench at tt with the units wired back to NREF and the new devices left in place gave 7.41 to 7.70 mV, as the new DAC does, so the change lies in the draws and not in the circuit.
