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

The same make command gave 3.204 to 3.234 mV of step at this crossing, against the 3 mV ceiling. The DAC unit current matches ff_hot, and the gain in front of the DAC is lower at the low supply (see the corner crossings record). Not mended yet.
