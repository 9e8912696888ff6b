# Comparator layout failures

The first drawing of the comparator passed DRC and LVS, but its extracted netlist missed or nearly missed several rows that the schematic met. Each case below was found by running the sign-off benches on the extracted comparator (`signoff sim` with the layout key), and each was mended in the circuit or the layout before the sign-off run.

## Chain gain fell 2 to 4 dB

The first extracted chain gave 28.6, 28.2 and 28.3 dB at tt, ss_cold and ff_hot against 30.6, 32.0 and 29.0 dB on the schematic, with the bandwidth at ss_cold down from 909 to 614 MHz. The sky130 models are binned on the width of one finger, and the layout had drawn the preamplifier pairs in 1.5 µm fingers, the second-stage pair in 1.5 µm fingers and the tails in 5 µm fingers, where the schematic simulated single devices of 6, 3 and 20 µm. The schematic with those finger counts (nf) gave 27.9, 27.4 and 27.8 dB, so the loss was the devices and not the wiring.

The schematic now states the finger count of every fingered device, and the preamplifier and DDA are drawn with wider fingers: the input pairs in 3 µm fingers (nf=2), the second-stage pair as single 3 µm fingers, the tails in 10 µm fingers, the DDA pairs in 6 µm and its tails in 9.5 µm fingers. The schematic with these counts gave 29.9, 31.0 and 28.6 dB, and the extracted chain 30.5, 32.1 and 29.0 dB with 1071, 906 and 1214 MHz (`signoff sim -j 3 signoff/levcal4.toml chain_ac --corner tt,ss_cold,ff_hot`, before the latch change below). LVS does not compare nf, so the finger counts were checked in the extracted netlist.

## The open input switch coupled the line onto the held gate

With CAL high the calibrate bench with a 1010 line at ss_cold stopped with "the comparator did not flip within 5 mV of the taps' threshold", while the same extracted comparator on an idle line calibrated within 0.2 steps. The input switch's 80 µm PMOS was drawn with its source and drain columns on met1 side by side along every finger, which put 16.0 fF of wiring between INP and GATEP (and between INN and GATEN). Across the open switch that capacitance carried every line edge onto the held gate, where the schematic had about 1 fF. Removing only those two capacitors from the extracted netlist made the same run end at code 16, 0.56 steps from zero.

The switch is redrawn with its source and drain columns on li1 inside the device, INP collected beyond one end of the fingers and GATEP beyond the other, and a VSS shield on li1 over every gate. The coupling is 1.8 fF. The wider finger pitch adds junction area on both sides of the switch, which the extracted netlist carries.

## The latch slowed and left a near-threshold decision unresolved

Each regenerative node of the StrongARM carries about 8.8 fF of wiring in the layout and had none in the schematic. The extracted comparator resolved 35 mV in 0.56, 0.83 and 0.44 ns at tt, ss_cold and ff_hot (0.34, 0.50 and 0.27 ns on the schematic), and in the memory bench at ss_cold one decision 0.05 mV above the threshold was still at mid-rail 1.9 ns after its clock edge, so the bench could not read the latch's memory. Every StrongARM device now has twice its width, as twice the fingers at the same finger width. A run of the extracted netlist with the latch's devices doubled resolved in 0.46, 0.68 and 0.37 ns and read a memory spread of 0.1 mV at ss_cold.

## The memory bench read the coarse threshold one level late

The memory bench took the level that made the first 1 at 0.5 ns before the output rose. With the slower drawn latch that instant fell after the next level change, so the fine staircase was centred 1 mV too high and started past the threshold. The bench now reads the level at the latch clock edge that made the first 1.

## The gate settling bench stopped on the extracted comparator

At its 20 ps step the gate settling bench stopped at all three corners with "Timestep too small" at 131 ns, as CAL falls, once the comparator was extracted (CI run of e6c7864). Its step is now 10 ps, where it runs at every corner, and a 5 ps run gives the same settling times within 0.03 ps (doc/convergence.md).

## The converter's wiring loads

The converter keeps the schematic comparator for its CPU, with the drawn wiring as loads on the comparator's inner nets. With each net's whole extracted wiring capacitance as a load to VSS, the CI run of e6c7864 read 5 and 4 code-hop errors at tt and ff_hot and one decision against the chain at tt, while the converter on fifteen extracted comparators read no hop error and no decision against the chain at tt and ss_cold (`make drawn-converter`). A lumped total counts coupling to nets that move with the net as load, which the extracted netlist does not. The loads are now each net's capacitance to the supplies and static nets plus twice its coupling to the other side of its pair. With them the converter reads no hop error at tt and ff_hot, and one decision against the chain at ff_hot, which stands in the open list (`signoff sim -j 2 signoff/levcal4.toml converter --corner tt,ff_hot`).

The converter on fifteen drawn comparators at ff_hot (`make drawn-converter DRAWN_CORNERS=ff_hot`, 2,338 CPU-s) reads no decision against the chain but three hop codes one code off (4, 14 and 1 for 3, 15 and 0). With the resistors low, the termination shrinks the pin swing by about 4%, so those hops land 8 to 15 mV from a threshold, and 1.1 ns after a full-scale hop the drawn chain has not settled that far. Neither this nor the decision above is mended yet. Shorter wiring from the DDA to the first preamplifier (the DDA's outputs sit on its far side, so D1P and D1N cross it) or a faster recovery of the first stages are the next steps. Both stand in the open list.

`make hop` measures that recovery on comparator 15 alone, the schematic with the drawn wiring as loads beside the drawn comparator, for the converter's hop from the centre of code 0 to that of code 15. The pins then sit 26.6, 43.1 and 11.3 mV above threshold 15 at tt, ss_cold and ff_hot, and the chain output crosses zero 1.15, 1.18 and 1.12 ns after the hop on the schematic and 1.01, 1.01 and 1.12 ns on the drawn comparator. The DDA output itself crosses after 0.57 to 0.63 ns on the schematic and 0.26 to 0.31 ns on the drawn comparator, so most of the time goes to the three preamplifiers coming out of limiting. In the converter bench the hop comes 0.9 ns before the CLK edge at the pin, and the latch clock follows that edge by the clock tree's delay, which is shortest at ff_hot, where the overdrive is smallest too. Three single changes were tried on the schematic with wiring loads, each in a copy of the tree at 7ecba33 with `signoff sim -j 2 runs/hop.toml hop --corner tt,ff_hot`. The chain's zero crossing at ff_hot moved as follows.

| Change | DDA output crosses (ns) | Chain output crosses (ns) |
|---|---|---|
| none | 0.63 | 1.12 |
| D1P and D1N wiring loads cut from 15 and 16 fF to 5 fF, for a DDA whose outputs face the first preamplifier | 0.53 | 1.04 |
| preamplifier tails 30% wider | 0.65 | 1.19 |
| DDA tails 30% wider | 0.62 | 1.11 |

Wider preamplifier tails make it worse, because they widen the swing that each stage must come back from, and the best single change gains 80 ps. After the DDA crosses, the three preamplifiers take another 0.5 ns to come out of limiting, and the latch samples about 1.1 ns after the hop at ff_hot. A clocked reset of the preamplifier outputs before each sample, or a chain with a smaller limited swing, is the change that the hop case needs. Neither fits the drawn comparator without a new layout, so latch_decisions and the drawn converter's hop codes stay open.

## Notes from the drawing

Magic reads a res_high_po body as the drawn length between its contact slots, so the strips are drawn at the schematic's l (a body drawn 0.16 µm short read back 10.36 µm for 10.52). A dummy transistor is dropped by LVS only with its gate, source and drain all on one supply, so every dummy gate is tied to VSS.
