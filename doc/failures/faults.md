# Planted faults

Three circuit slips and one logic slip are planted by `signoff run` as [[fault]] entries in signoff/levcal4.toml, and one layout slip by signoff/comparator.toml. Each is a patch in tests/faults/ that applies with `patch -p1` to the committed tree, and each was shown to fail its row before the entry was added. We applied the patch to a copy of the tree (`git archive HEAD | tar -x -C /tmp/cx_fault_NAME`, then `patch -p1`) and ran the row's bench there at the row's corners, against the same command on the clean tree.

| Fault | Slip | Row | Clean | Planted | CPU a run |
|---|---|---|---|---|---|
| trim_dac_upper_bits_swapped | the drains of the eight-unit and sixteen-unit sources are swapped, so bits 3 and 4 steer 16 and 8 units | trim_map_target, 30 to 45 mV at tt | 39.08 mV | 59.30 mV | 44 s clean, 45 s planted |
| dda_short_degeneration | DDA pair A degeneration resistor drawn l=2.1 instead of l=21 | dda_linear_range, at least 0.8 at every corner | 0.835, 0.820, 0.845 | 0.047, 0.014, 0.105 | 33 s clean, 34 s planted (three corners) |

In the CI run of 33aa86d the sign-off run caught all five: trim_map_target read 62.2 mV, dda_linear_range 0.014 at ss_cold, the model's yield 0% at ss_cold, the logic bench 2 failed checks, and LVS failed on the crossed StrongARM inputs.

## Trim DAC upper bits swapped

The drains of the two largest unit sources are swapped, so the sixteen-unit source hangs on bit 3's steering pair and the eight-unit source on bit 4's, which is the kind of slip that a copied line invites. Going from code 16 to code 31 switches bits 0 to 3, so the threshold moves by 1+2+4+16 = 23 steps instead of 15. The trim_map bench read 59.30 mV against 39.08 mV on the clean tree, which is 23/15 of it within 1.2%, and the row's 45 mV ceiling fails. The patch was first written as swapped multipliers and then as swapped drains, which is the same netlist, and both read 59.30 mV. The other thresholds moved by 0.0055 mV, as on the clean tree. The code-to-threshold map that the model and the search rely on ((c-15.5) steps) is broken by the slip, so this fault moves a figure that the model takes.

Commands, clean and planted (at tt, the row's only corner):

```
signoff sim signoff/levcal4.toml trim_map --corner tt --out build/signoff/cx_fault_clean_trim_map
cd /tmp/cx_fault_trim_dac_upper_bits_swapped && signoff sim signoff/levcal4.toml trim_map --corner tt --out build/signoff/cx_fault_trim_map
```

## DDA degeneration resistor a tenth of its length

Pair A's source resistor loses a digit (l=2.1 instead of 21), while its partner in pair B stays right. Pair A then steers its whole tail current well before 375 mV. The gain ratios of pair A fell to 0.047 and 0.065 at tt, 0.014 and 0.031 at ss_cold and 0.105 and 0.125 at ff_hot (comparators 15 and 1), while pair B stayed between 0.83 and 0.86. The clean tree gave 0.835 to 0.840, 0.820 to 0.822 and 0.845 to 0.849 at the same corners.

```
signoff sim -j 3 signoff/levcal4.toml dda_range --corner tt,ss_cold,ff_hot --out build/signoff/cx_dda_range.signoff
cd /tmp/cx_fault_dda_short_degeneration && signoff sim -j 3 signoff/levcal4.toml dda_range --corner tt,ss_cold,ff_hot --out build/signoff/cx_fault_dda_range
```

In the sign-off run these two faults rerun trim_map once and dda_range three times, about 80 CPU-s together.

The figures above are from the schematic comparator before it was drawn. Both patches change circuits/ only, and a drawn comparator is simulated from its layout, so both benches now run the schematic comparator with the drawn wiring as loads (comparator_estimated in circuits/comparator_array.spice). Both measure a DC transfer on slow ramps, where the extraction adds only capacitance. The patches were regenerated against the trim DAC's new unit bias and the DDA's finger counts, with unchanged slips.

## Ladder segment drawn narrow

The model takes the ladder's taps from the schematic ladder, while the comparators' offsets come from the drawn comparator, so neither of the two slips above moves a model figure enough to fail a row. With dda_short_degeneration applied, only the model's input-path deck sees the DDA schematic, and at ss_cold the delay spread moved from 19.50 to 20.59 ps and sndr_db from 24.125 to 24.113 dB, with the yield at 100%. trim_dac_upper_bits_swapped changes a subcircuit that no model deck instantiates, so it was not run there.

The third slip draws ladder segment 9 (between taps 8 and 9) 2 µm wide instead of 20 µm, so that segment has several times the resistance of its neighbours and every threshold but comparator 8's moves by tens of millivolts, which calibration cannot see. At ss_cold the model's yield went from 100% to 0% (every instance failed, the largest threshold error 112 mV) and sndr_db from 24.125 to 13.27 dB, so the yield row fails, and the sndr row with it. A first version drew the segment 2.8 µm long instead of 1.8 µm, which only moved the yield to 97.5%, because the segment's contacts carry much of its resistance. The runs were made with the model bench (`signoff sim signoff/levcal4.toml model --corner ss_cold`) on a patched copy of the tree beside the clean one.

## Logic: the pegged-code check reads the trial code

The last step of the search checks whether the decided code is 0 or 31 and raises CAL_ERROR. The planted slip makes that check read the trial code of the step, whose bit 0 is always set, so a search that ends at code 0 never raises CAL_ERROR. The logic bench reads 2 failures on the patched copy (the THERM-stuck-at-0 case and the 45 mV offset case end with CAL_ERROR low) against 0 on the clean tree. The calibrate benches co-simulate the same RTL, but their searches end at codes 13 to 19, where the slip changes nothing.

Two other slips were applied to copies and are not caught by the logic bench: a majority threshold one vote lower (`ones >= VOTES/2`), which moves a decision by about 0.2 sigma of the bench's noise and stays inside its code bound, and a dropped stage of the decision synchronizer, which Icarus cannot show because it does not model metastability. A bench that models a decision near the null with a metastable delay would be needed for the second.

## Layout: the StrongARM's inputs crossed

signoff/comparator.toml plants one layout slip. Its patch crosses the third preamplifier's outputs at the StrongARM in the comparator's net map of layout/comparator.py, a one-line slip in the wiring table, and the entry rebuilds the GDS with `make gds`. The drawing still passes the script's own spacing check and DRC, and netgen reports the third preamplifier's second-stage and feedback devices wired differently, so lvs fails.

```
signoff run signoff/comparator.toml --only lvs,faults
```
