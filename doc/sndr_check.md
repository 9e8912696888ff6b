# SNDR of the transistors against the model

The sndr row is judged on the model, whose agreement row checks static code transitions only. This check runs the whole nominal macro on a sine near Nyquist and compares its SNDR with the model's nominal instance on the same sine, so that the model's dynamic terms (each comparator's gain at the sine's frequency, the input-path delays, the latch memory) are seen to be complete. It runs outside CI because each run takes about 1,100 CPU-seconds.

## Set-up

benches/sine.py (`make sndr-check`, configuration runs/sndr.toml) builds the macro as the converter bench does: schematic comparators with the drawn wiring as loads, every trim code at 16, no mismatch. The sine is coherent, 61 cycles in 128 samples at 500 MS/s (238.28 MHz). Before the transient, an AC run of the macro at that frequency gives the ratio of the pin differential to the source's, because the input line and the fifteen input stages load the pins, and the source is set for exactly -1 dBFS (356.5 mV peak) at the pins. The pin amplitude is then fitted at the sampling instants and given to the model.

The model's nominal instance takes its parameters from the same corner (the mismatch-free drawn comparator for step, offsets, chain response and noise, the input-stage schematics for the path delays, the nominal ladder) and converts a sine of the fitted amplitude. With only 128 samples the SNDR of an ideal quantizer moves by about 0.3 dB with the sampling phase, so the model samples at the phase that the latches saw: the phase of the pin sine at the first latch clock edge (comparator 8's), less the chain's phase delay from the pins to the latch input at 238 MHz. Both SNDRs count every bin but DC and the signal as noise.

A first run set the source from the termination's DC divide. The pins then saw 353.1 mV (-1.08 dBFS) at tt, because the line's loading at 238 MHz takes another 1%, so the bench now sets the amplitude from the AC run.

## Results

`make sndr-check SNDR_CORNERS=tt,ss_cold JOBS=2` on the netlist of commit 950363e, 2,209 CPU-s for the two corners.

| Corner | Pin amplitude (mV) | Transistors (dB) | Model, nominal instance (dB) | Difference (dB) | CPU (s) |
|---|---|---|---|---|---|
| tt | 356.48 | 24.69 | 24.41 | 0.28 | 1,096 |
| ss_cold | 356.48 | 24.75 | 24.40 | 0.35 | 1,106 |
| ff_hot | 356.49 | 24.96 | 24.18 | **0.78** | 1,024 |

The check asks for tt and ss_cold, where the two agree within 0.5 dB. We also ran ff_hot (`make sndr-check SNDR_CORNERS=ff_hot`, same netlist), and there the model lies 0.78 dB below the transistors. That difference stands in signoff/pending (model_sine_ff_hot).

The code histograms differ at the ends. The transistors never read code 0 or 15 on this sine, while the model reads code 0 in 8, 9 and 6 samples and code 15 in 7, 7 and 4 samples at tt, ss_cold and ff_hot. At -1 dBFS the input exceeds threshold 15 by at most 6.5 mV, and only for about 0.25 ns around each peak. Comparators 1 and 15 spend the rest of the cycle far from their thresholds with their chains driven into limiting, and a chain that comes out of limiting later than its small-signal response predicts does not resolve so short an excursion. The small-signal gains that the model carries are 0.9996 to 1.0001 for every comparator at 238 MHz, so this effect is not in the model. It is the same slow recovery from a full-scale excursion that the converter's code hops show at ff_hot (signoff/pending).

The agreement within 0.5 dB is therefore partly a balance of differences. With the model's codes limited to 1 to 14, its SNDR becomes 24.03 dB at tt and 24.13 dB at ss_cold, 0.66 and 0.62 dB below the transistors, and 24.34 dB at ff_hot, 0.61 dB below. So the transistor record also differs from the model elsewhere on the sine, in the direction of a higher SNDR. We have not found that second difference. A model term for the chain's recovery at the outer comparators is the next step if a later change moves these figures apart.
