# Preamplifier design failures

## Feedback too strong, 6 dB of peaking

The first sizing used 5.7 kΩ loads with the feedback pair at 2/0.25 and 20 µA (scratch AC run with stand-in bias). The loop gain gm2·gmf·RL1·RL2 came to about 6.4 instead of 1, so each stage was far below a damping of 1/√2 and the chain peaked by 6 dB.

The feedback pair was cut to 1/0.5 at 18 µA, and RL1 = RL2 so that both time constants match. The loop gain is then about 1 and chain_ac shows no peaking at any corner.

## Offset sigma of 8.6 mV with small input devices

With W/L = 6/0.25 in both stages of each preamplifier, a 40-seed scratch mismatch run gave 8.6 mV of input-referred offset sigma at typical. The DDA gain is about 1, so the first preamplifier's input pair counts almost in full.

The stage-one pair became 6/0.5 and the stage-two pair 4/0.5, with 2.85 µm wide loads to cut the head resistance mismatch. The same scratch run then gave 5.3 mV. The larger input pair lowers the DDA pole to about 1 GHz, which the chain tolerates because each stage now reaches about 1.5 GHz.

## Slow recovery from overload at ff, 1.98 V, 85 °C, res and cap high

At this crossing the memory bench reads comparator 12's threshold 1.0 mV higher right after one decision on a level 22 mV above it than after a run of 0s (201.25 against 200.25 mV), against the 0.625 mV limit of latch_memory (`make crossings CROSSINGS=memory JOBS=1`). A copy of the same deck at `tran 5p` gave the same three thresholds, so the figure has converged.

The latch is not what remembers. In a copy of the deck with the DDA and third-preamplifier outputs saved, the DDA output at each latch edge was the same within 3 µV whether the cycle before sat at the far level or one step lower. The third preamplifier's output at the edge was about 40 mV lower after the far level (-48.0 against -7.8 mV at 200.0 mV in), and still rising by 18 mV in the last 100 ps. At the far level the chain is driven to +727 mV at its output, and it has not come back from that swing when the latch fires about 1.4 ns after the input moves. With a chain gain of about 35 the 40 mV is 1.1 mV at the input, as the thresholds show. The crossing combines a slow chain (res_high_po loads at res high, with the constant-gm tails at their lowest current, 106 µA a preamplifier in trim_ref_op, and 861 MHz in chain_ac) with the fast clock buffers of ff at 1.98 V, which fire the latch soonest after the input moves. At ss_cold the chain is slower still (732 MHz) but the latch fires later, and the spread there is 0.3 mV. At ff_hot, with res low, the chain reaches 1082 MHz and the spread is 0.

The faster recovery described in the next section mends this. The same crossing run now gives 0.0008 mV, with all three thresholds at 200.15 mV (`signoff sim -j 1 runs/crossings.toml memory --corner ff_hot_rc_high --out build/signoff/ch_cx_memory`). At tt, ss_cold and ff_hot the spread is 0.0006 mV, where ss_cold had 0.30 mV before (`signoff sim -j 2 signoff/levcal4.toml memory --corner tt,ss_cold,ff_hot`). Every such figure is far below the staircase's 0.1 mV step, so the bench now declares spread_mv as printed in mV. The other two crossings were not run again.

## Slow overload recovery after a full-scale hop

With the calibration switch on the signal gates (80/0.15 µm input PMOS), the converter read 4 of the 24 hop codes wrong at tt and 2 at ff_hot. Every wrong code followed a jump across the whole range onto a level just past a threshold, for example -375 to +375 mV with comparator 15 at +350 mV. Each stage of the chain starts such a hop at its full swing, and the drive that has to bring it back is only the 25 mV of overdrive times the gain ahead of it. Comparator 15's chain output crossed zero after the latch clock:

| Corner | Chain crossing (ps) | Latch clock (ps) | Codes wrong |
|---|---|---|---|
| tt | 1280 | 1211 | 4 of 24 |
| ss_cold | 1288 | 1418 | 0 |
| ff_hot | 1219 | 1142 | 2 of 24 |

Times are from the end of the input edge. They come from a copy of the converter deck cut to the code hops (20 ns at +400 mV, then the 24 hop levels, `tran 100p 76n`), run with `ngspice -b run.sp` at each corner and read with the converter's post-processing.

To see where the time goes, we put comparator 15 alone behind the termination and stepped its input from -375 to +375 mV with a 100 ps edge (same models and init, clock running, trim code 16). At tt, measured from the start of the edge, the signal gates pass the threshold at 117 ps, the DDA output crosses zero at 466 ps and the three preamplifier outputs at 799, 1068 and 1258 ps. Within each preamplifier most of the delay is in the second stage, which waits for the X node to come back. That node carried the 10.9 fF gate of the 4/0.5 second-stage pair and the parasitic of a 2.85/47 µm load resistor, and its swing is the full I·RL.

| Change, same single-comparator deck | tt (ps) | ff_hot (ps) | ss_cold (ps) | Cost |
|---|---|---|---|---|
| previous preamplifier | 1258 | 1202 | 1315 | offset sigma 5.83 to 7.58 mV at tt |
| currents and widths ×1.25, loads ÷1.25, trim unit ×1.25 | 1196 | 1156 | | about 4.4 mW more at tt (estimated), trim DAC resized |
| second-stage and feedback pairs at L = 0.25, W/L kept | 1065 | 1008 | | offset sigma 8.05 to 10.82 mV at tt, trim_range 3.99 (limit 4) |
| second-stage pair 2/0.25 only | 1084 | 1026 | 1145 | offset sigma 6.28 to 8.15 mV at tt |
| loads 1.41 µm wide, same resistance | 1097 | 1073 | | |
| loads 0.69 µm wide, same resistance | 1058 | 1044 | 1077 | |
| loads 0.69 µm wide and second-stage pair 3/0.35 | 947 | 935 | 967 | offset sigma 6.26 to 7.33 mV at tt |

Scaling every current by 1.25 changes little, because the node capacitance scales with the devices. The offset figures are from `signoff sim signoff/levcal4.toml trim --corner tt` on each variant. A short feedback pair costs most of the offset, because its mismatch enters the X node directly, so it stays at 1/0.5. The load resistors cost little in offset. A pair of 0.69/10.52 µm res_high_po differs by about 1.1 % (sigma), which at I/gm1 of about 90 mV is about 1 mV at the input of the first preamplifier, against 0.2 mV with the 2.85/47 µm loads.

The preamplifier now uses 0.69/10.52 µm loads (5.1 kΩ, as before) and a 3/0.35 second-stage pair, which halves the gate load on X while gm2 stays at about 460 µS (448 µS before), so the gain, the damping condition and the trim step stay where they were. Currents and power are unchanged. In the hop deck every code is now right and the chain crosses well ahead of the clock:

| Corner | Comparator 15 (ps) | Comparator 1 (ps) | Comparator 12 (ps) | Latch clock (ps) | Least margin (ps) | Codes wrong | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 966 | 959 | 952 | 1202 to 1211 | 241 | 0 of 24 | 546 |
| ss_cold | 991 | 977 | 993 | 1416 to 1421 | 423 | 0 of 24 | 563 |
| ff_hot | 957 | 938 | 892 | 1141 | 184 | 0 of 24 | 529 |

The rows the change can move, from `signoff sim -j 3 signoff/levcal4.toml BENCH --corner tt,ss_cold,ff_hot` (trim one corner at a time):

| Row | Limit | tt | ss_cold | ff_hot | Before, worst |
|---|---|---|---|---|---|
| chain_gain (dB) | ≥ 26 | 30.56 | 31.96 | 28.98 | 28.46 |
| chain_bandwidth (MHz) | ≥ 500 | 1098 | 909 | 1293 | 732 |
| chain_peaking (dB) | ≤ 1 | 0 | 0 | 0 | 0 |
| resolve_time (ns) | ≤ 0.9 | 0.342 | 0.497 | 0.270 | 0.495 |
| dda_linear_range | ≥ 0.8 | 0.835 to 0.840 | 0.820 to 0.822 | 0.845 to 0.849 | 0.806 |
| trim_step (mV) | 2 to 3 | 2.43 to 2.46 | 2.33 to 2.36 | 2.63 to 2.66 | 2.32 to 2.79 |
| trim_range (sigma) | ≥ 4 | 5.45 to 6.44 | 5.73 to 6.92 | 5.38 to 6.25 | 5.27 |
| trim_map_target (mV) | 30 to 45 | 38.5 | | | 39.1 |
| trim_map_others (mV) | ≤ 1.25 | 0.004 | | | 0.006 |
| latch_memory (mV) | ≤ 0.625 | 0.0006 | 0.0006 | 0.0006 | 0.30 |
| calibration (steps), 3 samples | ≤ 1 | 0.007 to 0.27 | | | 0.46 |

The full converter bench agrees with the hop deck (`signoff sim -j 3 signoff/levcal4.toml converter --corner tt,ss_cold,ff_hot --out build/signoff/ch_converter`, 5884 CPU-s for the three corners):

| Corner | Codes present | Monotonic errors | Hop codes wrong | Latch decisions against the chain | Power (mW) |
|---|---|---|---|---|---|
| tt | 16 | 0 | 0 of 24 | 0 of 744 | 31.89 |
| ss_cold | 16 | 0 | 0 of 24 | 0 of 743 | 21.21 |
| ff_hot | 16 | 0 | 0 of 24 | 0 of 744 | 49.10 |

The power limit is stated at tt only. That run's summary still lists the power row as missed at ff_hot, although the row's corners are tt alone.

The calibrated codes at tt are 12, 11 and 17. The CPU (user and system, every corner together) was 6 s for chain_ac, 36 s for resolve, 26 s for dda_range, 42 s for trim_map, 95 s for memory at tt and 172 s at ss_cold and ff_hot, and 122 to 132 s for each calibrate sample. The trim runs were not timed (about 4 minutes of wall time a corner with two workers). The other rows that share these cells (bias_startup, trim_reference_stability, trim_ref_saturation, input_bandwidth, gate_settle_cal, gate_settle_done) stay met at the three corners. input_delay_spread stays missed at 12.6 to 21.0 ps, as before, because it comes from the input line and switch.
