# Converter failures

## Code decreases where an upper comparator first crosses

On the full-scale ramp (8 mV a sample) the output steps back once or twice where one of comparators 12 to 15 first crosses its threshold. The CI run of `signoff run signoff/levcal4.toml` gave codes 11 12 11 12 at tt, 13 14 13 14 and 14 15 14 15 at ss_cold, and 14 14 13 14 at ff_hot. An earlier tt run, with 1.5/5 trim DAC units in place of 1.5/5.4, had no decrease, so the fault sits near a margin rather than failing every time. The code hops bench, whose levels sit at code centres, reads every code right at all three corners.

A rerun of the tt ramp up to +300 mV with comparator 12's nodes saved showed the fault in the comparator, not in the encoder. At the edge where the third preamplifier's output was -240 mV, comparator 12 decided 1. At the next edge, with +66 mV, it decided 0, and at the one after, with +390 mV, 1 again. Near its threshold the comparator decided against its previous decision, as if each decision left a disturbance worth about 300 mV at the latch input, or 9 mV at the comparator input. The preamplifier output itself was smooth at the sampling edges.

The same comparator alone, with taps 12 and 4, the real references and a ramp of 4 mV a sample, decided cleanly at its threshold (scratch runs of the resolve deck at tt, with the pin clock and with a clkbuf_8 in front of the latch). So the disturbance needs something of the whole macro: the clock tree, the shared CAL, NREF and NBIAS lines, the shared taps, the encoder or the supply. A second rerun (tt, inner nodes of comparator 12's StrongARM saved) narrows it to the latch's regeneration. At the edge with -216 mV on its input, the integration nodes split the right way (DP 0.10 V, DN 0.21 V, 100 ps after the clock), yet the regenerative nodes resolved the other way (XN 0.71 V, XP 1.52 V). At the next edge, with +77 mV, the same happened in mirror. Every inner node was back at 1.80 V before each edge, the latch clock rose in about 100 ps, and CAL, CALB and VDD stayed still. Only the NOR latch and the THERM flop hold the last decision through the reset, so the next step is to check how their state reaches the regenerative nodes through the output inverters in the macro, where the standalone deck shows no such effect.

The cause turned out to be the bench's time step, not the circuit. Under `tran 100p` with ngspice's default truncation-error tolerance (trtol=7) the solver stepped about 85 ps across every latch clock edge, with 3 time points in the 220 ps around it, so the integration and the start of regeneration fell inside one step. In a 24 ns run of the converter deck with comparator 12's latch nodes saved, its decision time came out up to 183 ps away from a run with a 10 ps maximum step, while trtol=1 came within 0.9 ps of it. The SR latch and the THERM flop play no part. The memory bench, which holds comparator 12 with its references and the macro's clock drivers, finds its threshold after a run of 0s, after a run of 1s and after one opposite decision within 0.3 mV of each other at every corner at 10 ps.

The converter deck now runs with `.options klu trtol=1`. At those settings it read 16 codes, no decrease, no wrong hop code and no latch decision against its chain output at tt, ss_cold and ff_hot (`signoff sim signoff/levcal4.toml converter --corner CORNER`), and a finer run at trtol=0.5 gave the same codes and decisions. The same deck with its `.options` line removed, so at the first cut's settings, read 11 12 11 12 again at tt and six latch decisions against the chain output in comparators 1, 8, 12, 13 and 15 (a copy of benches/converter.sp through `signoff sim` at tt). The time-step convergence notes (Converter) hold the figures.
