Design review
=============

The plan was read against the specification before any circuit was drawn, by
readings independent of the plan's writing. Each finding below is a failing
case that was worked through by hand (one was simulated), with the fix that
the design now carries and the test or run that covers it. Findings 11 to 15
come from a second reading of the plan. Findings 16 to 23 come from a
reading of the first cut's netlists, waveforms and run times, with a few of
its runs repeated at finer time steps, and of the change that the first cut
brought to the plan. Finding 25 comes from the runs at the corner crossings
that the specification's ranges allow, and finding 26 from working the
model's known answer through an ideal quantizer. A test marked *pending* is listed in
``signoff/pending`` and does not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Three maximally flat stages of 700 MHz give a 500 MHz chain at typical
       and about 450 MHz at ss_cold, before the DDA pole or extraction.
     - blocking
     - 950 MHz a stage at typical and a DDA pole of at least 2.5 GHz, for a
       650 MHz chain.
     - ``chain_ac`` at every corner (rows chain_gain, chain_bandwidth,
       chain_peaking).
   * - 2
     - A transmission gate in series with the input passes 0.95 V with 86 kΩ
       at 1.62 V, ss, -40 °C, so the outer comparators see tens of MHz.
     - blocking
     - The first cut put the calibration switch on the reference side,
       with a local MIM on each reference gate, and no switch between INP
       and a DDA gate. Findings 17 and 18 replaced it: the input switch is
       back in series with the signal gates, with its PMOS in its own n-well
       on the input side, which passes 1.05 V with about a kilohm there.
     - Row ``input_bandwidth`` (``input_ac``, termination to the DDA signal
       gates through the switch at 1.05, 1.25 and 1.45 V, at least 2 GHz)
       and the test ``tests/test_signal_path.py``.
   * - 3
     - With 0.1 mA a DDA pair and a 3 GHz pole the devices that fit give a
       pre-trim sigma near 14 mV, only 2.8 sigma of trim range.
     - blocking
     - DDA at 0.3 mA with load resistors at least 2 µm wide, pre-trim sigma
       at most 7 mV.
     - ``trim`` (40 samples, comparators 1, 8 and 15) at every corner (rows
       trim_step and trim_range).
   * - 4
     - Under constant gm the DDA's drops change by a factor of 2.2 to 2.8
       over corners. Either the pairs run out of tail current cold or the
       first preamplifier's tail leaves saturation hot.
     - blocking
     - DDA tails from (VRT-VRB)/R_T, reference raised to 1.45 and 1.05 V.
     - Row ``dda_linear_range`` (``dda_range``, comparators 1 and 15, gain at
       ±375 mV at least 80% of the gain at zero) at every corner, and
       ``dda_range`` and ``chain_ac`` at the crossings (doc/crossings.md,
       ``make crossings``).
   * - 5
     - A series NMOS pass device in the trim reference needs a gate of
       1.54 V at 1.62 V, ss, -40 °C and puts the OTA in triode.
     - blocking
     - The OTA drives a common-source NMOS that sinks the current from the
       bottom of R_T. The DDA tails and DAC units mirror its gate.
     - ``trim_ref_ac`` at every corner (row trim_reference_stability) and row
       ``trim_ref_saturation`` (``trim_ref_op``, every device at least 50 mV
       into saturation).
   * - 6
     - dfxtp_1, maj3_1 and the Gray gates need 2.3 to 2.4 ns at
       ss_n40C_1v60, so a code hop of several LSB reads wrong at ss_cold.
     - blocking
     - Three flop ranks (THERM, NAND-NAND majority, Gray).
     - Row ``converter_hops`` (hops 3 to 9, 9 to 2 and pseudo-random levels
       checked code by code on the ``converter`` transient) at every corner. The
       encoder's static timing at ss_n40C_1v60 is *pending*.
   * - 7
     - The full calibration of 15 comparators is about 35 minutes of CPU a
       run and the row needs nine.
     - major
     - Comparator count, bias wait and vote count are parameters. The bench
       calibrates one comparator.
     - CPU time of every bench run, recorded in the README's results.
   * - 8
     - Two TRIM mappings in the plan would trim comparator k-1 while
       searching comparator k.
     - blocking
     - One mapping, TRIM[5k-1:5k-5] for comparator k.
     - Rows ``trim_map_target`` and ``trim_map_others`` (``trim_map``,
       comparator 15 at code 31 and the others at 16 moves only threshold 15,
       by about 37.5 mV).
   * - 9
     - A stopped sample clock or an offset past the trim range pegs every
       code and DONE still rises.
     - major
     - CLKDIV from the macro, and CAL_ERROR on a stopped clock or a code
       that ends at 0 or 31.
     - Logic-bench cases with CLKDIV held and THERM stuck at 0 and 1 (row
       ``logic_bench``), and the model's case of a comparator with a 45 mV
       offset, which ends at code 0 with CAL_ERROR (tests/test_model.py).
   * - 10
     - Code 16 sits half a step above zero, which costs 1.25 mV of the
       agreement budget if the model takes it as zero.
     - minor
     - The model uses (c-15.5) steps.
     - ``agreement`` at typical (row ``model_agreement``), with trim codes
       from 8 to 24, so the transitions test the step and its half.
   * - 11
     - A reset on a live link: INP reaches one gate of each pair directly
       and the other only through the cal switch and its MIM, so the votes
       follow the data and the codes are arbitrary with no CAL_ERROR.
     - major
     - Fixed by finding 17. No boosted gate is needed, because the input
       PMOS sits in its own n-well (finding 18).
     - Rows ``calibration_1010`` and ``calibration_pam4``, see finding 17.
   * - 12
     - A logic clock of 31.25 MHz or 15.625 MHz from the same PLL samples
       CLKDIV at one phase, so a running clock reads as stopped.
     - major
     - CLKDIV clocks a flag flop. The logic clears it, waits eight cycles and
       reads it through a synchronizer.
     - Logic-bench cases at 31.25 and 15.625 MHz in step with CLKDIV (row
       ``logic_bench``).
   * - 13
     - The reference gates settle with a time constant of tens of ns at
       ss_cold, so the first votes of comparator 1 are taken on a moving
       input, and DONE rises before the taps are back.
     - major
     - Settling waits after CAL rises and before DONE, sized from the slow,
       cold switch.
     - Rows ``gate_settle_cal`` and ``gate_settle_done`` (``cal_settle``,
       the signal gates against their taps and back on the line, against the
       80 ns waits), and ``calibrate`` on comparator 1 with the product's
       waits (row calibration).
   * - 14
     - The yield model leaves out ladder mismatch and the offset change
       between calibration and normal operation, although its 7.5 mV budget
       counts them.
     - major
     - The model adds both terms, measured with the same mismatch seeds on
       comparators 1, 8 and 15.
     - ``model`` at every corner (row ``yield`` at ss_cold). Each instance
       draws both terms from their spread over the seeded samples.
   * - 15
     - A DC sweep makes no latch decisions, so the agreement row compares
       the chains' zero crossings and passes by symmetry, blind to kickback.
     - major
     - A clocked transient at 500 MS/s with 2.5 mV input steps around each
       modelled transition, read from D, with its own CPU budget.
     - ``agreement`` at typical (row ``model_agreement``).
   * - 16
     - The converter deck stepped about 85 ps across the latch clock edge
       (``tran 100p``, default truncation-error tolerance), so a StrongARM
       integrated and began to regenerate inside one step and decided wrongly
       now and then. The tt ramp read 11 12 11 12 near comparator 12.
     - blocking
     - Every transient bench whose figure rests on a latch decision runs at
       a time step shown to converge against a finer run on the same
       netlist.
     - Rows ``converter_monotonic_tt`` and ``converter_monotonic``, the
       convergence runs in ``doc/convergence.md`` (``make convergence``),
       and the rows of finding 21.
   * - 17
     - With the reference gates tied to INP and INN through a switch and a
       130 fF MIM, a reset while the far end sends ±400 mV data leaves each
       reference gate at the line's average, so each pair sees the data and
       the votes are data bits.
     - major
     - The calibration switch ties the comparator's inputs to its own taps.
       Input switches in series with the signal gates open while CAL is
       high, tap switches tie the signal gates to taps k and 16-k, and the
       reference gates are wired to those taps.
     - Rows ``calibration_1010`` (a ±400 mV 1010 pattern in step with CLK
       during the whole calibration, logic clocked from CLKDIV, every
       corner) and ``calibration_pam4`` (seeded random PAM4 symbols, tt).
   * - 18
     - An input PMOS whose n-well is tied to INP couples the live line onto
       the held gate through its gate-side junction, about 0.4 of every edge,
       which turns a 2 µm tap switch's votes into noise.
     - major
     - The well is switched, to the input side while CAL is low and to VDD
       while CAL is high, through a 20 µm tie. The tap switches hold the
       gate with an R·C of at most 0.2 ns at taps 1 and 15 at 1.62 V, ss,
       -40 °C.
     - The live-link rows of finding 17, ``cal_settle``, and the held
       gate's R·C printed by ``input_ac`` (0.12 ns at tap 1 at ss_cold).
       A first 4 µm tie to VDD let the well carry 0.06 of each line edge
       to gate A, and ``calibration_1010`` read 1.47 steps at ss_cold; with
       20 µm it reads 0.46 (the calibrate failure notes).
   * - 19
     - At slow and cold only the input PMOS conducts, and its resistance
       is 2.5 to 2.8 times higher at 1.05 V than at 1.45 V. Taken
       single-ended, the delay change costs up to 28 mV at a near-Nyquist
       slope.
     - major
     - A comparator sees the mean of its INP and INN path delays at its own
       crossing. That mean must vary by at most 5 ps over the fifteen
       comparators, and the model applies it as a time shift in the SNDR
       run.
     - Row ``input_delay_spread`` (``input_ac``, every corner), open: the
       spread is 14.3, 21.5 and 12.9 ps at tt, ss_cold and ff_hot, of which
       about 12 ps is the comparators' places on the input line. Three
       widths of the input PMOS were tried (doc/failures/cal_switch.md).
   * - 20
     - The first cut's CI run spent about 15,000 CPU-seconds, over the
       12,600 s budget before the model, agreement, logic, flow, layout and
       faults were added.
     - major
     - Code hops ride on the converter's transient, the input AC and trim
       map run on their own blocks, and the converter deck uses KLU at a
       converged tolerance.
     - The README's CPU table from the CI run, and its sum.
   * - 21
     - No bench could fail a latch that remembers its last decision by a few
       millivolts: the ramp moves 8 mV a sample and the calibrate bench runs
       one comparator alone.
     - major
     - A short memory bench at converged steps, seen to fail at the first
       cut's coarse step, and a check of every decision of comparators 1, 8
       and 12 to 15 against the sign of their chain output on the
       converter's ramp.
     - Rows ``latch_memory`` (at most 0.625 mV, a quarter step) and
       ``latch_decisions`` at every corner.
   * - 22
     - The calibrate bench gave its decks a plain ngspice init, which draws
       other mismatch for the same seed than the sign-off set-up, so the
       calibrated comparator was not the one that the other benches measure.
     - major
     - The bench runs under the sign-off set-up, with slow transient ramps
       in place of DC sweeps.
     - Row ``calibration`` at every corner.
   * - 23
     - The search keeps the last code whose vote is 1, so the residual lies
       between one step below zero and zero. Nine samples of the first cut's
       calibrate bench at tt, with seeds other than its own three, ended at
       -2.69 to -0.10 mV, the worst at 0.98 steps.
     - major
     - One trim unit lowers the threshold by half a step while CAL is high,
       so the search ends within half a step of zero either side.
     - Row ``calibration`` at every corner, with each sample's residual in
       the README.
   * - 24
     - ``make setup`` installed numpy, scipy, matplotlib and pytest with pip
       into the system Python. A clean clone run with only the standard
       system directories on PATH and an empty HOME, where python3 is
       Debian's 3.13, stopped in ``setup`` with "externally-managed-environment"
       (PEP 668).
     - major
     - Every Python step runs in a virtual environment under ``build/venv``,
       and signoff runs with that environment first on PATH, so bench
       commands and post scripts find its packages. ``.ci/run`` installs
       python3-venv where it is missing.
     - ``.ci/run`` on a clean clone under ``env -i`` with the standard system
       directories on PATH, an empty HOME and PDK_ROOT, and as usual in CI.
   * - 25
     - The trim DAC's units mirrored NREF, which does not follow the supply,
       while the gain in front of the DAC rises by about a fifth from 1.62 to
       1.98 V with the constant-gm tails. The step read 3.05 to 3.08 mV at
       ff, 1.62 V, 85 °C, res low, over the 3 mV ceiling, and 1.90 to
       1.93 mV at ss, 1.98 V, -40 °C, under the 2 mV floor.
     - major
     - The units mirror a local diode whose source is lifted by a resistor
       ratio of the supply, so their current rises with the supply about as
       the gain does and depends less on the resistor corner. The mid-scale
       step spans 2.38 to 2.69 mV over the sign-off corners and the three
       crossings.
     - Rows ``trim_step`` and ``trim_range`` at every corner, and the trim
       bench at the three crossings and at ss_cold with 1.98 V (the corner
       crossings record).
   * - 26
     - The plan held the model's ideal case to 6.02N + 1.76 dB, 24.84 dB at
       -1 dBFS, within half a dB. An ideal mid-rise 4-bit quantizer on a
       coherent sine of exactly -1 dBFS gives 24.29 dB, and its SNDR moves
       steeply and not monotonically with amplitude (24.05 dB at -1.1 dBFS,
       25.89 dB at -0.5 dBFS). A model that ignores the converter's gain at
       the sine's frequency can then be off by tenths of a dB either way.
     - major
     - The known answer is 24.29 dB within 0.05 dB. The model carries each
       comparator's gain at the sine's frequency from the chain's and the
       input line's AC response, and every SNDR run states its pin
       amplitude.
     - The model's ideal case in tests/test_model.py, the ``sndr`` row at
       every corner, and the transistor sine of the whole nominal macro at
       tt and ss_cold against the model's nominal instance (``make
       sndr-check``, doc/sndr_check.md).
