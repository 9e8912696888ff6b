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

This is not mended. A fix belongs in the preamplifiers' large-signal recovery (an output clamp or more current in stage 3), and it must then hold chain_gain, chain_bandwidth, resolve_time, the trim step and power at every corner. The same recovery error reaches the converter whenever an input moves far between samples, so the model will need it beside the latch memory.
