# cal_switch failures

The calibration switch now sits in series with the DDA signal gates. With CAL low, an input switch joins each signal gate to its line (INP to gate A, INN to gate B). With CAL high, the input switches open and tap switches tie gate A to tap k and gate B to tap 16-k. The reference gates are wired to those taps. Each pair then sees one tap on both gates, whatever the line carries.

## Reference-side switch trimmed to the data

The first cut left the signal gates on the line and put the switch on the reference side. With CAL high, each reference gate was tied to INP or INN through a switch and a 130 fF MIM reservoir, so both pairs saw zero only while the line was idle. On a live link the reference gates settled to the line's average, each pair saw the data, and the votes of the search were data bits. That version of the macro therefore needed an idle input during calibration. The switch now ties both gates of a pair to the same ladder tap, so the line no longer enters the comparison.

## Input well

A PMOS with its n-well on VDD passes 1.05 V at 1.62 V, ss, -40 °C only with kilohms, because of 0.57 V of body bias. The input PMOS therefore has its own n-well. With CAL low, a small PMOS ties that well to the line side of the switch, so the device has no body effect. If the well stayed on the line with CAL high, its junctions would couple the line onto the held gate. For a 20 µm device that is about 14 fF of gate-side junction against about 35 fF on the gate, so about 0.4 of every line edge (320 mV on a full PAM4 swing, 128 trim steps), which a 2 µm tap switch would restore only within about half a symbol. The search would then vote on the data again. With CAL high a second PMOS, in the VDD well, moves the well to VDD. The tap switch PMOS has the mirror arrangement: its well is on the tap with CAL high, and on VDD with CAL low, so its gate-side junction never forward-biases while the gate follows the line. With the wells switched, the calibrate bench ended at the same code and within a microvolt of the same residual with a 1010 pattern or random PAM4 symbols on the line as with an idle line, at every corner, with the first cut's preamplifier. With the faster preamplifier a 4 µm tie to VDD let each line edge move the well and, through the gate-side junction, the held gate, and the 1010 line at ss_cold ended 1.47 steps off; the tie is now 20 µm, and every live case ends within about half a step (the calibrate failure notes).

## Sizes

| Device | W/L (µm) | Reason |
|---|---|---|
| Input PMOS (XPIP, XPIN) | 80/0.15 | carries the low end of the range at ss_cold, where the NMOS is off |
| Input NMOS (XNIP, XNIN) | 10/0.15 | helps at tt and ff_hot |
| Input well to line (XWIP, XWIN) | 1/0.15 | a larger tie made the delay spread worse (below) |
| Input well to VDD (XWVP, XWVN) | 20/0.15 | holds the well against line edges while CAL is high; 4 µm left 22 to 25 mV on gate A at ss_cold |
| Tap PMOS (XPTP, XPTN) | 20/0.15 | held gate R·C at tap 1, ss_cold |
| Tap NMOS (XNTP, XNTN) | 4/0.15 | lower taps at tt and ff_hot |
| Tap well to tap (XWTP, XWTN) | 4/0.15 | near threshold at tap 1, ss_cold |
| Tap well to VDD (XWUP, XWUN) | 1/0.15 | only holds the well while CAL is low |

The held-gate R·C comes from the input AC bench with CAL high and the line idle. An AC current into gate A (tap 1) and then gate B (tap 15) of comparator 1 gives the gate's resistance to its tap and, from the -3 dB point of that impedance, the R·C of the whole gate node.

| Corner | Tap 1 R (Ω) | Tap 1 R·C (ns) | Tap 15 R (Ω) | Tap 15 R·C (ns) |
|---|---|---|---|---|
| tt | 563 | 0.055 | 280 | 0.033 |
| ss_cold | 1310 | 0.125 | 331 | 0.040 |
| ff_hot | 324 | 0.032 | 243 | 0.027 |

These come from `signoff sim -j 3 signoff/levcal4.toml input_ac cal_settle --corner tt,ss_cold,ff_hot` with the 20 µm well ties (with 4 µm ties the R·C was 0.052, 0.121 and 0.031 ns at tap 1). The same run gives the lowest input bandwidth as 6.13, 2.63 and 8.53 GHz (2.69 GHz at ss_cold with 4 µm ties; the wider tie hangs more drain junction on the well), the delay spread as 14.3, 21.5 and 12.9 ps, and the gate settling times as 0.86, 1.48 and 0.63 ns after CAL rises and 1.59, 1.22 and 1.60 ns after it falls. The limit is 0.2 ns at taps 1 and 15 at ss_cold. The gate settling bench (`signoff sim -j 2 signoff/levcal4.toml cal_settle --corner tt,ss_cold,ff_hot`) also prints a settling constant of each held gate after CAL rises, taken between 2.5 mV and 0.25 mV of error. With the 4 µm ties it was longer at ss_cold (0.30 ns at tap 1, 0.20 ns at tap 15), because both wells were still moving then, and 0.07 to 0.08 ns at tt and ff_hot; those constants were not read again with the 20 µm ties.

## Delay spread

The input AC bench puts the pins of each comparator k at its own crossing (INP = 1.25 + (k-8)·25 mV, INN mirrored) and takes the phase delay at 250 MHz from each pin to that comparator's signal gate. A comparator sees the mean of its INP and INN path delays, and the row limits the largest minus the smallest mean over the fifteen comparators to 5 ps. It is not met at any corner.

| Corner | Mean delay, comparator 8 (ps) | Mean delay, comparators 1 and 15 (ps) | Spread (ps) | Spread with the line's resistance at 0.01 Ω (ps) |
|---|---|---|---|---|
| tt | 7.8 | 21.6 | 13.9 | 1.6 |
| ss_cold | 11.1 | 32.1 | 21.0 | 9.1 |
| ff_hot | 6.2 | 18.8 | 12.6 | 0.1 |

Two effects add up here. The first is the position on the input line. The pins enter at comparator 8, and comparators 1 and 15 sit seven 2.4 Ω sections away. Through its closed switch, every comparator hangs its whole signal gate node on the line, about 180 fF a tap. That alone makes about 12.5 ps at ff_hot, where the switch is nearly linear, and about 12 ps at tt. The second is the switch itself at ss_cold. At 1.075 V the PMOS is within about 0.15 V of its threshold, and the channel's own transit time (about L²/(µ·Vov), some 15 ps) sets a floor that no width removes. Comparator 1's INP path takes 45 ps against 11 ps at comparator 8.

We sized the input PMOS three times, running the bench's ss_cold netlist by hand with the sizes changed (and a 10 µm tap PMOS, so the figures differ slightly from the final ones):

| Input PMOS / NMOS (µm) | Lowest bandwidth (GHz) | Spread (ps) |
|---|---|---|
| 40 / 10 | 2.32 | 19.2 |
| 80 / 10 | 2.94 | 19.0 |
| 120 / 20 | 3.00 | 22.6 |

A wider switch lowers the switch's own term but hangs more capacitance on the line, so the spread stops falling. Widening the input well's tie to the line from 1 to 4 or 10 µm made the spread worse by up to 0.8 ps. The row needs a change outside the switch's sizing. Feeding the comparators through a balanced tree, with equal wire from the pins to every comparator, would remove the line term. As a bound, we ran the bench's netlist with the line's resistance at 0.01 Ω and a 160/20 µm input switch. The spread then fell to 1.3 ps at tt but stayed at 7.3 ps at ss_cold (lowest bandwidth 3.6 GHz). So the switch term at ss_cold also needs more gate drive on the input PMOS than the 0 V that CAL gives it, for example a bootstrapped gate. Neither change is in the design.

## Operating points of the input AC bench

The bench runs 20 operating points (three bandwidth levels, fifteen crossings and the two held-gate runs), and each of them needs gmin stepping. The references alone (bias and trim reference) fail every homotopy and fall back to a transient operating point. With `rshunt=1e12` they converge directly, but the fifteen switches with their own wells still need gmin stepping. The bench therefore keeps the first cut's `noopiter gminfactor=3` on KLU. The run folders of that command, rerun alone under the same init, took 13.6 s at tt, 21.2 s at ss_cold and 12.8 s at ff_hot of CPU (user and system time of ngspice). The first cut's bench on the whole comparator array took 14 to 34 s of wall time a corner in the CI run.

## Code hops

With the switch in the signal path, the converter at tt (`signoff sim signoff/levcal4.toml converter --corner tt --out build/signoff/sw_converter`, 2,300 CPU-seconds) read 16 codes with no decrease on the ramp and drew 31.9 mW, but read 4 of its 24 hop codes wrong and counted 1 of 743 latch decisions against the chain. Every wrong code follows one of the largest hops (+400 to -225 mV, -375 to +375 mV, +375 to -375 mV and -375 to +225 mV) and is one code short of the new level. The decision counted against the chain is comparator 12 after a 450 mV hop. Its chain output was still at -49 mV when the latch clock rose, and the latch followed it through zero during its integration and decided 1, which was right for the input.

To find the margin, we ran the converter deck's own netlist by hand with only its hop segment (20 ns at +400 mV, then the same 24 levels, `tran 100p 76n`). At tt this gave exactly the 4 wrong codes of the full run. The table gives the wrong codes and, after the hop from -375 to +375 mV, the time from the level change to the zero crossing of comparator 15's chain output and to its latch clock.

| Switch | Corner | Wrong hop codes | Chain crossing (ps) | Latch clock (ps) |
|---|---|---|---|---|
| first cut (reference side) | tt | 0 | 1167 | 1203 |
| 80/10 µm (this design) | tt | 4 | 1280 | 1211 |
| 40/10 µm | tt | 1 | 1242 | 1211 |
| 80/10 µm (this design) | ss_cold | 0 | 1288 | 1418 |
| 40/10 µm | ss_cold | 0 | 1252 | 1418 |
| first cut (reference side) | ff_hot | 0 | 1106 | 1140 |
| 80/10 µm (this design) | ff_hot | 2 | 1219 | 1142 |
| 40/10 µm | ff_hot | 1 | 1181 | 1141 |

The first cut's chain crossed only 36 ps (tt) and 34 ps (ff_hot) before the latch clock after a full-scale hop. The series switch delays that crossing by 75 ps at 40 µm and by 113 ps at 80 µm. The delay grows with the width, which points at the load that fifteen closed switches hang on the line (each carries its channel and its gate node), seen through the 25 Ω of the source and the termination. At ss_cold the clock tree is slower too, and the sampling edge comes 1.42 ns after the level change, so the hops pass. At tt and ff_hot it comes 1.21 and 1.14 ns after. The smallest width that keeps 2 GHz at ss_cold, about 40 µm (2.13 GHz in a hand run of the input AC bench's netlist), still reads one hop code wrong at tt and at ff_hot. So we kept 80 µm, which leaves the bandwidth row 0.69 GHz of margin at ss_cold, and made the chain recover faster instead.

The fix is in the preamplifier (the preamplifier failure notes): load resistors of the same value but a quarter of the width, and a shorter second-stage pair, take about 300 ps off the chain's recovery after a full-scale hop. With the 80 µm switch the hop deck then reads every code right at tt, ss_cold and ff_hot, with comparator 15's chain crossing 241, 423 and 184 ps ahead of the latch clock.
