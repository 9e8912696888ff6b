# DDA design failures

## Tail mirror ratio off by 1.6 at a longer length

The first DDA tails were W/L = 30/1 against the NREF device of the trim reference (4/0.5 at 20 µA). The same W/L at twice the length does not carry the same current density in this process, and each tail drew about 120 µA instead of 75 µA. The DDA load drop grew to 0.82 V at typical, and at ss_cold the first preamplifier's tail was left with 6 mV across it. The chain gain fell to 17.4 dB at ss_cold (scratch run of the chain_ac deck with the real bias and trim reference).

The tails were resized to 19/1, which gives 75 µA at typical. The longer device is kept for current matching, since the tail mismatch enters the offset through R_D. The ratio still moves with the corner, so the DDA drop is about 0.1 V larger at ss_cold than at typical.

## Pairs in triode at full scale, ss_cold

With R_D = 3.3 kΩ (gain about 1.08), `signoff sim signoff/levcal4.toml dda_range --corner ss_cold` gave gain ratios of 0.585 to 0.716 against the 0.8 floor (0.82 at typical). At comparator 1 with the input at +400 mV, one output node carries the high-current device of both pairs, drops by a further 0.38 V, and the input device whose gate sits at 1.45 V goes into triode at 1.62 V.

R_D was reduced to 2.7 kΩ (w=2.85, l=24). The same bench then gave 0.808 at ss_cold, 0.836 at typical and 0.854 at ff_hot. The chain gain dropped by about 1.7 dB (30.5 dB at typical, 28.5 dB at ff_hot). The margin at ss_cold is small, and the DDA gain is now about 0.9.

## Linear range read beyond full scale at res high

At the crossing of ff, 1.98 V, 85 °C with resistors and capacitors high, `make crossings CROSSINGS=dda_range JOBS=3` first gave gain ratios of 0.794 to 0.810 against the 0.8 floor. The operating point showed the pins at 1.469 and 1.031 V instead of 1.45 and 1.05 V, so pair A of comparator 1 saw 394 mV rather than 375 mV. The bench set fixed open-circuit levels (1.65 and 0.85 V through 50 Ω) that assume a nominal termination. The termination is res_generic_po and follows the resistor corner, so at res high the pins went about 40 mV beyond full scale and at res low about 35 mV short of it. The DDA itself was not at fault.

The bench now solves one operating point at the top level, scales the source levels by the ratio of source to pin voltage, and drives every point at its nominal pin voltage (checked in a copy of the deck: 1.4500 and 1.0500 V at ff, 1.98 V, 85 °C, res high, and at ss, 1.62 V, -40 °C, res low). The figures moved as follows.

| Corner | Gain ratio, fixed sources | Gain ratio, pins at full scale |
|---|---|---|
| tt | 0.835 to 0.840 | 0.835 to 0.840 |
| ss_cold (res high) | 0.806 to 0.808 | 0.820 to 0.822 |
| ff_hot (res low) | 0.854 to 0.858 | 0.845 to 0.849 |
| ff, 1.62 V, 85 °C, res low | 0.827 to 0.846 | 0.814 to 0.835 |
| ss, 1.62 V, -40 °C, res low | 0.852 to 0.862 | 0.826 to 0.838 |
| ff, 1.98 V, 85 °C, res high | 0.794 to 0.810 | 0.821 to 0.836 |

The sign-off corners come from `signoff sim -j 3 signoff/levcal4.toml dda_range --corner tt,ss_cold,ff_hot` (32 CPU-s for the three), the crossings from `make crossings CROSSINGS=dda_range JOBS=3` (26 CPU-s). The smallest margin is now 0.014 at ff, 1.62 V, 85 °C, res low, where the pins were short of full scale before.
