# bias failures

## Start-up took 2.5 us at typical

The first start-up clamped ST with a single NMOS diode (about 0.59 V) and kicked NB1 through a source follower. The follower could only lift NB1 to about 0.4 V, where the core's currents are nanoamperes, so the positive feedback took over slowly. `signoff sim signoff/levcal4.toml startup --corner tt` gave settle_ns = 2517.5 for the 1 us ramp (limit 2000).

The fix gates the pull-up PMOS (XMS1) with NB1 and clamps ST with two stacked diodes. ST now reaches about 1.1 to 1.3 V while the core is off, which drives NB1 well into moderate inversion, and XMS1 nearly turns off once NB1 is up, so ST falls and the follower stops conducting. The same run then gave 272.5 ns, and every start-up device stays in saturation or cut-off (trim_ref_op).

## Bias current moved 10% with the supply

With the PMOS mirror at w=40 l=0.35, the NBIAS unit current rose from 24.2 uA at 1.62 V to 29.8 uA at 1.98 V at typical (`trim_ref_op --corner tt --at vdd=1.62` and `vdd=1.98`), because XM4 and XM5 see VDD - Vgs while XM3 sees its own Vsg. L=1 (w=100) cut this to 25.6 and 27.3 uA, but the larger gate area on PD stretched the 1 us start-up at ss_cold to 1457.5 ns. We kept w=60 l=0.5, which gives 24.9 and 28.3 uA and 882.5 ns at ss_cold.

## Start-up judged by settling alone

The start-up bench used to judge only the time until both tail copies stay within 1% of their final values. A copy of the bias with the start-up follower's source lifted off NB1 still failed that row at ss_cold, but only because currents of about 0.5 pA kept drifting by more than 1% of themselves, and it passed at tt and ff_hot, where leakage starts the core. The bench now also prints both tail copies after each ramp, and two rows hold them to at least half their typical values (50 µA for the preamplifier copy, 40 µA for the DDA copy). On the clean tree they read 109.4, 70.8 and 169.8 µA (preamplifier copy) and 77.7, 72.3 and 85.9 µA (DDA copy) at tt, ss_cold and ff_hot (`signoff sim -j 3 signoff/levcal4.toml startup --corner tt,ss_cold,ff_hot`, 21 CPU-s). The copy without the kick read 0.5 pA and 0.007 µA at ss_cold, so both rows fail there by five orders of magnitude.
