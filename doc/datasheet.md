# levcal4 datasheet

levcal4 digitises a ±400 mV differential input at 500 MS/s into a 4-bit Gray code. The input is terminated on the macro by 100 Ω, and its common mode is set to the ladder's mid-point. Fifteen comparators compare it with taps of a resistor ladder, and an encoder removes single bubbles and registers the Gray code three clock cycles after the sampling edge. Every comparator has a 5-bit offset trim, which the calibration logic levcal4_cal sets after each reset.

All figures on this page come from transistor-level simulation in ngspice with the sky130A models. The comparator is drawn, and every bench that instantiates it simulates its extracted netlist (capacitance only), except the converter, the TRIM-mapping bench and the DDA range bench, which run its schematic with the drawn wiring as loads. The other blocks are simulated as schematics with junction areas and estimated wire loads. The corners are tt (1.8 V, 25 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low). The README's results table names the run that made each figure.

## How it works

### Signal path

The two 50 Ω termination resistors (res_generic_po, 10/10.3 µm) meet at a centre tap that a 20 kΩ res_high_po divider holds at (VRT+VRB)/2. With the reference at 1.45 and 1.05 V the input common mode is 1.25 V. The input pair runs along the fifteen comparators on metal 3 and enters at comparator 8. Each comparator's signal gates hang on it through that comparator's input switch, and the bandwidth from the pins to the signal gates of comparators 1 and 15 is at least 2.6 GHz at every corner (6.1 GHz at tt).

The ladder has sixteen res_high_po segments of about 50 Ω, so it draws about 0.5 mA from the reference, and every tap carries a 0.5 pF MIM capacitor against latch kickback. Comparator k compares INP-INN with tap k minus tap 16-k, which is (k-8)·50 mV.

### Comparator

Each comparator is a differential-difference amplifier (DDA), three second-order preamplifiers with active feedback, a StrongARM latch and an SR latch. This is the structure of the reference paper (14 GSps Four-Bit Noninterleaved Data Converter Pair in 90 nm CMOS With Built-In Eye Diagram Testability, Section II-A), scaled to 500 MS/s in SKY130.

The DDA has two source-degenerated NMOS pairs, INP against REFP and INN against REFN, whose drain currents add in 2.7 kΩ res_high_po loads. Its tails mirror NREF, so the tail current times any res_high_po resistor is a fixed share of VRT-VRB, and the linear range holds over corners. Its gain is about 0.9. Its pairs are drawn in 6 µm fingers and its tails in 9.5 µm fingers. The sky130 models are binned on the width of one finger, so the schematic states every finger count, and the layout keeps fingers wide enough that the drawn devices behave as designed.

Each preamplifier is a two-stage differential amplifier with a feedback pair from the output back to the first stage's loads. With equal time constants and gm2·gmf·RL1·RL2 = 1 the damping is 1/√2, and the whole chain from the DDA input reaches about 1.1 GHz at tt. The 5.1 kΩ loads are narrow res_high_po strips (0.69 µm) and the second-stage pair is short (3/0.35 µm), which keeps the capacitance of the internal nodes low. A full-scale input step drives every stage to its full swing, and the chain must come back from it within a clock period, so its recovery sets the settling after a code hop more than its small-signal bandwidth does. The tails mirror NBIAS from a constant-gm reference whose resistor is also res_high_po, which keeps gm·R and so the gain steady over corners.

The StrongARM latch samples the third preamplifier on the rising edge of CLK. Its two regenerative nodes drive equal inverters, and those drive a NOR SR latch that holds the decision while CLK is low. The inverters keep the load on the two nodes equal whatever the latch holds. Each regenerative node carries about 8 fF of drawn wiring, so the latch's devices are twice the size of the first design, which keeps a decision 0.05 mV from the threshold resolved within the cycle at ss_cold.

The trim DAC steers five binary-weighted NMOS currents (1 to 16 units of about 1.5 µA) between the first preamplifier's two output nodes. Code c gives (2c-31) units, so a higher code raises the threshold, and code 16 sits half a step above zero. The units mirror a local diode of six units whose source is lifted about 60 mV by a resistor ratio of the supply. The gain in front of the DAC rises by about a fifth from 1.62 to 1.98 V, and the lift makes the unit current rise with it, which holds the step between 2.38 and 2.70 mV over the corners and the crossings of supply, temperature and passives.

Each DAC also has a centring unit, one more unit source of the LSB size and so worth half a step. While CAL is high it draws its current from the first preamplifier's negative output, which lowers the threshold by half a step, and while CAL is low it runs into VDD and has no differential effect. The search keeps the largest code whose threshold in CAL mode lies below zero, so after CAL falls the threshold lies within half a step of zero on either side. For example, a comparator whose CAL-mode threshold at code 13 is -1.2 mV ends at code 13 and sits at +0.05 mV in normal operation with a 2.5 mV step.

The calibration switch sits on the DDA's signal gates, and the reference gates are wired to taps k and 16-k. With CAL low, an input switch joins each signal gate to its line. It is an 80/0.15 µm PMOS beside a 10/0.15 µm NMOS, and the PMOS has an n-well of its own that a small PMOS ties to the line side, so the device has no body effect at 1.05 V. With CAL high the input switches open, their wells go to VDD through a 20 µm PMOS so that their junctions do not couple the line onto the held gates, and tap switches (a 20 µm PMOS in a switched well beside a 4 µm NMOS) tie the signal gate of pair A to tap k and that of pair B to tap 16-k. Each pair then sees one tap on both gates, and the latch output is the sign of the offset plus the trim whatever the line carries. The held gate settles to its tap with an R·C of 0.12 ns at tap 1 at ss_cold.

### Bias and trim reference

The constant-gm reference sets NBIAS for the 45 preamplifier tails (about 100 µA each at tt). Its start-up circuit kicks the core from any supply ramp and turns off once the core runs. The trim reference forces VRT-VRB across a 20 kΩ res_high_po resistor with an OTA that drives the gate of the common-source NMOS sinking that current. The DDA tails and the bias of each trim DAC mirror that gate (NREF), whose 2 pF MIM capacitor sets the loop's dominant pole.

### Clock and encoder

One clkbuf_16 drives the encoder flops and another a spine along the comparators, with a clkbuf_8 for each latch, so the latch clocks arrive within 1 ps of each other. The encoder clock leaves one stage earlier, so the THERM flops sample before the latches change. The encoder's first rank registers the fifteen decisions (THERM), the second takes the majority of each decision and its two neighbours with NAND-NAND logic, and the third registers the Gray code. A 4-bit counter gives CLKDIV = CLK/16.

### Calibration

After reset levcal4_cal checks that CLKDIV runs, waits for the bias, raises CAL and waits 80 ns for the signal gates to settle on their taps. For each comparator in turn it runs a 5-bit successive-approximation search from code 16, with 4 settling cycles and 7 votes a bit through a two-flop synchronizer. The centring unit in the DAC puts the result within half a step of zero. It then drops CAL, waits another 80 ns and raises DONE. A search that ends at code 0 or 31, or a stopped sample clock, raises CAL_ERROR. With the default parameters the sequence takes about 1,200 cycles, 12 µs at 100 MHz.

The stopped-clock check does not sample CLKDIV on the logic clock. CLKDIV clocks a flag flop that the logic clears, waits eight cycles for and reads through a synchronizer, which works for a logic clock at CLK/16 or any submultiple of it.

## Layout

The comparator is drawn by the klayout.db scripts in layout/ from the kit's layers, with its signal chain in a row (input switch, DDA, three preamplifiers, StrongARM, SR latch) and the trim DAC below the first two preamplifiers. The blocks use metal 2 and below. The comparator's own wiring runs on metal 3 and metal 4 over them, the differential pairs of the chain on short lines beside their blocks and the bias, tap, calibration and supply nets in a channel along the top edge. Every port is labelled on metal 3.

| Block | Matching |
|---|---|
| DDA | the four pair devices in one ABBA row with dummies, the four tails in a common-centroid row, both resistor pairs side by side with dummy strips |
| Preamplifier | input pair ABBA with dummies, second stage and feedback pairs mirrored, the four loads side by side with dummy strips |
| Trim DAC | 32 units and the six bias diodes in a 5 by 8 array inside a ring of dummy units, each bit's units on one centroid |
| StrongARM | two halves mirrored about the clock axis, equal wiring on the regenerative and integration nodes |
| Input switch | two mirrored halves, source and drain columns on li1 with a VSS shield over each gate, so an open switch couples 1.8 fF from the line to the held gate |

The drawn comparator measures 147.67 by 93.47 µm (13,802 µm², CELL.area_um2 of signoff's LVS check). It passes Magic's full DRC rules and the kit's KLayout deck, and netgen matches it to circuits/comparator.spice.

![The drawn comparator](comparator_layout.png)

The picture is written by `layout/picture.py` from the GDS that `layout/comparator.py` draws (`make picture`).

The macro is not drawn yet. An estimate of its area stacks the fifteen comparators at a 95 µm pitch, 1,425 µm in all, with the ladder and its MIM capacitors in a 40 µm strip on their left (each tap's 20 µm wide segment and 16 by 16 µm capacitor at its comparator) and the latch clock buffers and THERM flops in a 20 µm strip on their right. The termination, bias, trim reference, clock root, encoder and divider (about 1,400 µm² of standard cells) fit in a block of 208 by 80 µm below. That gives 208 µm by 1,505 µm, about 0.31 mm².

## Use

The input may carry data while CAL is high. A reset on a live link trims each comparator to its own offset, because the input switches are open and the signal gates sit on the comparator's own taps (the calibrate bench ends the nominal comparator within about half a trim step with a 1010 pattern on the line at every corner, and with random PAM4 symbols at tt). VRT and VRB must be 1.45 V and 1.05 V from a low-impedance reference.

The comparators do not see the input at the same instant. The mean of a comparator's INP and INN path delays at its own crossing varies by 13.2 ps over the fifteen comparators at tt and by 19.5 ps at ss_cold, longest at the ends of the input line, against the 5 ps that the design allows. About 12 ps of it comes from the comparators' places on the input line and the rest from the input PMOS near its threshold at 1.05 V, slow and cold. These figures come from the input stage's schematic with wire estimates. On a near-Nyquist input this moves the outer thresholds by several millivolts, so it is listed as open.

## Plots

![Converter transfer on the full-scale ramp](converter_ramp.png)

The plot is written by `doc/plots.py` from the waveforms of the converter bench at tt in the CI run of commit 83c18ce (`signoff run signoff/levcal4.toml`, 2026-12-21, schematic comparators with the drawn wiring as loads, every trim code at 16).
