# StrongARM and SR latch failures

## Two millivolts of hysteresis from the SR latch load

The first comparator drove a NAND SR latch straight from the StrongARM's regenerative nodes. A NAND input's gate capacitance depends on the state of the gate, so the node that had lost the previous decision carried a different load from the one that had won, and each decision leaned towards the last one. The calibrate bench showed it as 2.0 to 3.8 mV between the rising and falling flip points of comparator 1 on a slow clocked ramp, and the calibration then ended up to 1.17 steps from zero (`signoff sim signoff/levcal4.toml calibrate`, tt and ff_hot). Reading the chain output at the sampling edges of one such ramp (tt, sample 2), the latch flipped up with +7.7 mV on the third preamplifier's output and back down only at -61 mV.

Each regenerative node now drives one inverter of the same size, and the inverters drive a NOR SR latch. Both nodes are precharged high at every edge, so both inverter gates present the same load. The same ramp then flipped at -20.8 mV and -30.8 mV on the chain, and the input-referred gap fell from 2.2 mV to 0.4 mV.

## Wrong decisions at the first cut's time step

The converter's code decreases came from the transient's step across the latch clock edge, not from the latch (see the converter failure notes). The memory bench shows the same effect on comparator 12 alone. We ran it once with the first cut's settings, a copy of benches/memory.sp with both `tran 10p` lines changed to `tran 100p` and the default trtol, through `signoff sim` at tt.

| Settings | After a run of 0s (mV) | After a run of 1s (mV) | After one opposite decision (mV) | Spread (mV) | Largest step across the latch edge |
|---|---|---|---|---|---|
| `tran 100p`, trtol=7 | 198.82 | 198.82 | 199.32 | 0.60 | 84 ps (median 74 ps) |
| `tran 10p` (sign-off) | 200.12 | 200.12 | 200.22 | 0.10 | 10 ps |

At the coarse step every decision between 198.8 and 200.1 mV came out 1 where the converged run decides 0, and right after an opposite decision the threshold moved by a further 0.5 mV. The bench's coarse centring stage also put its first 1 two millivolts low. Note that the spread alone stays just under the 0.625 mV limit at the coarse step, so the fault shows in the threshold itself rather than in the memory row.

A first version of the bench clocked the latch through one leaf buffer straight from the source. At `tran 100p` it then decided exactly as at 10 ps, because the latch edge came within about 100 ps of the source edge, where ngspice restarts with small steps after the breakpoint. The bench now drives the latch through the macro's spine driver (clkbuf_16 with 150 fF) and a leaf buffer, so the latch edge comes as late after the source edge as in the macro. The same version also changed its input 0.3 ns after the source edge, which with the longer clock path fell inside the decision and read 1.5 mV of spread at 10 ps. The input now changes 0.8 ns after the source edge.

We checked that the memory bench catches a latch that remembers. A copy of the circuits with the first cut's arrangement planted back (the regenerative nodes driving a NAND set-reset latch directly, with no output inverters) was run through `signoff sim` at tt with the bench unchanged. Its coarse stage found the first 1 at 201.87 mV after a run of 0s, while the fine staircase then decided 1 at every level down to 199.67 mV. The threshold had moved by more than 2.2 mV with the held decision, so the staircase started past it, the post script stopped with "the staircase starts past the threshold", and the latch_memory row fails on the missing figure.

## Memory bench off its staircase at the passive crossings

The memory bench centred its coarse staircase on 400 mV open circuit, which puts the pins on threshold 12 (200 mV) only for a nominal termination. The termination is res_generic_po and follows the resistor corner, while the coarse staircase spans about ±12 mV at the pins. At ss, 1.62 V, -40 °C with resistors and capacitors low, and at ff, 1.98 V, 85 °C with them high, the coarse stage found no first 1 and the run stopped (`make crossings CROSSINGS=memory JOBS=1`, "alterparam centre=" with no value). At ff, 1.62 V, 85 °C, res low, it found the first 1 at 419.5 mV open circuit, one step from the top of the staircase.

The bench now solves an operating point first and sets the open-circuit centre from the source-to-pin ratio, so the coarse staircase is centred on 200 mV at the pins at every corner. The first 1 then came at 366.7 to 443.9 mV open circuit at the crossings and within a step of the staircase's middle. At the sign-off corners (`signoff sim -j 1 signoff/levcal4.toml memory --corner tt,ss_cold,ff_hot --out build/signoff/cx_memory.signoff`, 422 CPU-s for the three) the fine staircase's grid moved with the new centre, and the spreads came out 0, 0.3 and 0 mV at tt, ss_cold and ff_hot, against 0.1, 0.3 and 0.1 mV before.
