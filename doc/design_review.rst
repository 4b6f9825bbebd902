Design review
=============

The plan of Lograd was reviewed before any design work by readers who had
only the specification and the plan, and again later by a second reader of
the same two documents. A third round (R12 to R18) came from runs of the
first cut at conditions that its sign-off did not reach, and from a reader of
the changed plan for the reference and the drawn core. A fourth round (R19 to R31) came from runs of the drawn design with the knee
reference placed in a copy, and from two readers of the changed plan for
the stage across the current spread and the cascode gates' level. Each finding below is a failing case that was worked
through by hand. The table gives its severity, the fix that the design
carries, and the test or run that covers it. A row that is still unmet is
listed in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - At about 3 mA of quiescent current against 15 mA at compression, the
       gain expands by 3 to 4 dB, so the 1 dB point lands near saturation and
       0.15 dB of gain error moves it by about 2.7 dB.
     - Quiescent current near 6 mA at code 111 (0.45 of the P1dB current).
       The reference gain is taken at -30 dBm, the drive steps by 0.25 dB
       through compression and runs at least 6 dB past the gain peak. The
       compression bench prints the gain expansion.
     - ``tests/test_measure.py`` (the published design's measured gain table,
       6.1 dBm, and 3.4 dBm with the flat stretch lowered by 0.15 dB).
       Rows ``gain_expansion`` and ``p1db_reference`` of the compression bench
       at every corner.
   * - R2
     - high
     - A floating port and a two-port mu see neither the common mode nor an
       internal loop. The stage has no tail, the lattice balun is nearly open
       to common mode, and the antenna return current crosses the vss bond wire.
     - Source as two 25 ohm halves. Three-port S-parameters turned into mixed
       mode. The output's stability resistor sits in the chokes' decoupling
       branch, where only common-mode current flows. The antenna returns through
       its own pad (``ant_rtn``).
     - sparam at every code and corner (rows ``stability`` and
       ``common_mode_stability``). kick at every code and corner (row
       ``kick``, 75 ns). transmit prints its largest non-harmonic line (row
       ``spur``).
   * - R3
     - high
     - A model fitted to small-signal gain and deeply saturated points cannot
       place P1dB, so the 0.7 dB row passes or fails by chance.
     - Fit from a ladder of drive levels every 3 dB from 10 dB below to 6 dB
       above the expected input P1dB, with an AM-AM form that allows
       expansion, compared at a drive that is not a fit point.
     - ``tests/test_model.py``: Rapp curves with p = 2 and 3 and a curve
       whose gain expands by 1 dB, each fitted from its ladder and recovering
       its own P1dB within 0.2 dB. Row ``model_p1db`` of the model bench at
       every corner, where the ladder is placed on the transistors' own
       input P1dB so that the comparison falls 1 dB from the nearest fit
       point.
   * - R4
     - high
     - Half-sine O-QPSK has a constant envelope, so a memoryless model only
       scales it and the mask margin cannot move under any amplifier fault.
     - The record passes a third-order Butterworth reconstruction filter at
       2 MHz before the model, and the margin is printed before and after
       the amplifier.
     - ``tests/test_oqpsk.py``: a hard limiter takes 3.39 dB off the linear
       margin on the filtered record and nothing on the unfiltered one. Row
       ``spectral_mask`` of the model bench at every corner, which prints
       ``mask_margin_input_db`` before the amplifier and ``mask_margin_db``
       after it.
   * - R5
     - high
     - At ss_cold the cascode has 0.3 to 0.4 V of drive at the current peak,
       so it must be wide, which loads the common-source drain and can pull
       its pole into the band.
     - Cascodes sized at ss_cold, the common-source drain pole kept at 2.5
       times the carrier or more.
     - unit bench at every corner (``knee_current_ma``, ``rf_gain_drop_db``,
       row ``cascode_pole``).
   * - R6
     - medium
     - With Q = 10 the chokes and the balun alone lose 1.0 to 1.3 dB, and a
       series resistor in the 50 ohm path adds 0.25 to 0.4 dB.
     - Output loss budgeted at 1.6 dB worst, no series resistor in the 50 ohm
       path, stability set at the gates.
     - match_loss at every corner, with Q = 10 and with ideal coils (row
       ``output_loss``).
   * - R7
     - high
     - A settling time alone passes a bias that never started, and a kick that
       fires only at power-on fails on wake-up.
     - The start-up bench gives no figure unless the final overdrive is inside
       22 to 46 mV, the bias has settled, and it was off before the wake-up.
     - ``tests/test_settling.py`` (flat, never settling, and a known
       exponential). startup at every corner (row ``bias_startup``).
   * - R8
     - high
     - A reference current of the form V/R moves with the poly resistors by
       about 14 % independently of the transistors, which the locked corners
       partly hide.
     - A specific-current reference of nfet_01v8 devices with no resistor in
       its current.
     - bias at every corner, and at the crossings of each process with the
       opposite passive corner (row ``overdrive_crossing``), and ``make
       crossings`` for the shortest bench of each block, recorded in the
       README.
   * - R9
     - medium
     - The mismatch budget counted only the replica, so 3 sigma of the
       overdrive reached about 6 to 6.6 mV against 4 mV.
     - Replica of at least 25 um2, mirror and reference devices of at least
       30 um2, probe device of ten times one side's gate area.
     - Row ``overdrive_mismatch`` (30 samples at every corner). ``make
       mismatch`` (300 samples at ss_cold and ff_cold), recorded in the
       README.
   * - R10
     - high
     - Common-mode stability was checked only without drive. A ring-down limit
       of 150 ns allows about 96 % of the common-mode loss to be cancelled by
       feedback, and the drive to P1dB raises the mean transconductance by far
       more than the 4 % that would then start an oscillation, while the
       compression bench reads only the fundamental.
     - The common mode is kicked again under a drive of -5 dBm (near the
       typical input P1dB) at every active code, with the 150 ns limit, and the
       quiescent limit is halved to 75 ns. Non-harmonic lines are limited at
       the antenna and in the drains' common mode.
     - kick_drive at every active code and corner (row ``kick_drive``), kick
       (row ``kick``), transmit (rows ``spur`` and ``drain_common_mode_spur``).
   * - R11
     - high
     - Matched-resistor ratios times a PTAT current still rest on an absolute
       resistance, so a resistor 15 % low moves the overdrive by about 10 mV.
       The locked corners pair slow devices with high resistors, which hides it.
     - The PTAT option is dropped. The reference is built of MOS devices only,
       with a triode nfet in place of a resistor.
     - bias at ss with low passives and at ff with high passives, at -40 and
       85 C, and at ff, 85 C and 1.62 V, as the row ``overdrive_crossing``.
   * - R12
     - high
     - The overdrive moved with the supply at 129 mV/V at tt (13.4 mV at
       1.62 V, 59.9 mV at 1.98 V), because the reference's triode device had
       its gate at vdd. The locked corners pair 1.62 V only with ss and
       1.98 V only with ff, so none of them showed it.
     - A reference whose current does not follow vdd (see
       ``doc/failures.rst``, bias and reference).
     - Rows ``overdrive`` and ``overdrive_mismatch`` at 1.62 and 1.98 V at
       every corner, in every CI run.
   * - R13
     - high
     - kick_drive took 17 minutes a corner on a loaded machine against its
       20-minute time-out, and an extraction with one device a finger runs
       several times slower.
     - kick_drive steps at 12 ps instead of 4 ps (worst ring-down 48.95
       against 50.99 ns at tt, schematic). The benches simulate the extraction with the fingers
       folded back, 89 s for compression at tt against 542 s per finger.
     - ``.ci/run`` prints each bench's core-minutes at every corner
       (``scripts/bench_minutes.py``), and the CI time of a clean clone.
   * - R14
     - high
     - The mismatch spread was sigma 2.5 to 2.8 mV at tt, so 3 sigma was
       about 8 mV against the 4 mV budget, and a reference built on a small
       voltage difference multiplies its pair's offset.
     - The reference's devices are sized from a sensitivity budget over every
       device that sets the overdrive.
     - Row ``overdrive_mismatch`` in CI, and ``make mismatch`` (300 samples
       at ss_cold and ff_cold, recorded in the README).
   * - R15
     - medium
     - The target's temperature exponent is 1.33 at ss, 1.52 at tt and 1.74
       at ff, so one law times the process ratio is 6 mV off at ss and -40 C.
     - Every reference candidate is judged at the nine process and
       temperature points at both supply ends.
     - The candidates' bias runs, recorded in ``doc/failures.rst``.
   * - R16
     - medium
     - DC power at P1dB is 34.0 mW at tt against 36 mW, and the replica with
       the reference branches draws about 2.7 mA.
     - The bias block with its replica is held under about 2.2 mA at tt.
     - The bias bench prints ``ibias_ma``. Row ``dc_power`` of the
       compression bench at tt.
   * - R17
     - medium
     - The cascode pole was measured on ``lograd_unit``, which is not drawn,
       so the drawn midp was never seen.
     - The core bench instantiates lograd_core, holds the drains at vdd and
       reads the response from gp to the one-unit segment's midp.
     - Row ``cascode_pole`` on the core bench, on the extracted core.
   * - R18
     - medium
     - The one-bench command of the README failed in a fresh shell with
       ``No module named 'lograd'``, because the post scripts ran with the
       system's Python.
     - The post scripts run with the environment that ``make`` builds, with
       the project's root on PYTHONPATH.
     - Every command of the README run in a clean clone with an empty HOME.
   * - R19
     - high
     - Opened at their own gates, the knee's summing amplifier had 19 to 22
       deg of phase margin and the mirror-gate follower 41 to 52 deg, while
       the loop bench read the replica's local loop through its Miller
       capacitor at 1 to 4 GHz.
     - The summing amplifier's Miller capacitor has a series resistor, the
       follower's damper a zero near 100 MHz, and the cascode level's
       reference a dominant pole on its sense node. lograd_bias is a wrapper
       around lograd_bias_open, whose ports reach each loop's gate.
     - Rows ``bias_loop`` (loop, the whole replica loop, crossing 13 to
       37 MHz), ``summing_loop``, ``follower_loop`` and ``level_loop``, each
       opened with a two-run injection at every corner.
   * - R20
     - high
     - With the knee the quiescent current spans 0.54 to 2.4 times tt. The
       gain at ss_hot fell to 8.83 dB and the PAE at ff_cold to 13.4 %.
     - The cascode gates are enabled at vcas, below vdd, which lifts the PAE
       at ff_cold by about 5 points, and the units are widened to 64 um under
       100 um cascodes with a 300 ohm load for the gain at ss_hot. Feedback
       and the overdrive tilt were tried and are not placed (notes on design
       failures).
     - Rows ``gain``, ``pae``, ``p1db`` and ``dc_power`` at every corner on the
       extracted core.
   * - R21
     - high
     - The only swept point that met every row gave 35.9 mW at tt, read on
       0.25 dB steps.
     - The compression bench reads P1dB and DC power on 0.1 dB steps from -15
       to +1 dBm. The lower cascode level lowers the DC power at tt.
     - Row ``dc_power`` at tt.
   * - R22
     - medium
     - Feedback shrinks the gain step most at ff_cold, code 111.
     - No feedback is placed, so the step stays near 20 log 7/6.
     - Row ``gain_step`` at every corner; S11 at every code in the sparam
       bench.
   * - R23
     - medium
     - A tilt to the window's 3 sigma edges leaves about a 16 % chance of a
       sample outside in 300.
     - No tilt is placed. The corners lie within 29.5 to 38.5 mV, 4 sigma
       inside the window at a sigma of 1.85 mV.
     - Row ``overdrive_mismatch`` and ``make mismatch`` (300 samples at tt,
       ss_cold, ss_hot and ff_cold at both supply ends).
   * - R24
     - medium
     - The input's rating was set at tt alone, and at ff_cold the gates
       reached 1.98 V at the rated drive.
     - The absolute maximum input is 3 dBm, where the gates stay under 1.8 V
       at every corner (ff_cold binds).
     - Row ``input_rating`` of the stress bench at every corner.
   * - R25
     - medium
     - The kit's corner threshold term uses an instance's total width, so
       the folded and per-finger netlists differed by about 3 mV of
       overdrive, and the fold dropped unknown parameters.
     - The threshold probes are a unit device's own instance. The fold
       script refuses any parameter that it does not carry.
     - ``tests/test_fold.py``; the bias bench on both netlists at ss_cold
       and ff_cold, recorded in the notes on design failures.
   * - R26
     - high
     - At ff_cold the cascode, its gate at vdd, reached its knee first, so
       the compression there was the cascode's.
     - vcas from lograd_bias, with the replica's cascode on its own copy of
       the level.
     - compression at every corner prints the drain peak, the midp trough,
       the cascode gate's low and vcas at the P1dB drive.
   * - R27
     - high
     - A level fixed below vdd, or one made from the reference current, lands
       up to 0.19 V off at the corners.
     - vcas is the Vgs of a cascode finger at the peak density plus a drop
       over poly, from a threshold-over-resistor current, so it is referred to
       vss. Where its target lies above vdd it stops about 0.1 V below vdd,
       not 20 mV (notes on design failures).
     - compression and bias at every corner print vcas (1.41 to 1.71 V).
   * - R28
     - high
     - A lower vcas moves the knee out at tt and raises the DC power there.
     - The lower level lowered the DC power at tt instead, and the wider
       units and the 300 ohm load were set with it in place.
     - Row ``dc_power`` at tt.
   * - R29
     - medium
     - If vcas starts with en, the replica loop drives rep_g to its rail
       while the lines charge, and the units draw about 40 mA.
     - rep_g is held low until vcas passes about 1 V, and the hold then
       latches. rep_cas has its own unloaded stack and rises first.
     - Row ``startup_current`` (at most 35 mA); startup prints the order of
       rep_cas, rep_g and vcas.
   * - R30
     - medium
     - A code step dips vcas by charge sharing and reaches the replica.
     - The replica's and the knee's cascodes sit on rep_cas, a separate
       stack. vcas has a 10 pF reservoir.
     - The code-step bench at every corner, rows ``step_replica_level``,
       ``step_lines``, ``step_bias`` and ``step_bias_settle``.
   * - R31
     - medium
     - A lower vcas lowers midp while the knee keeps its old drain voltage,
       which moves the overdrive by about 8 mV at ff_cold.
     - The knee's cascode sits on rep_cas like the replica's, so its drain
       follows rep_mid.
     - Rows ``overdrive``, ``overdrive_mismatch`` and ``overdrive_crossing``
       with vcas in place. Moving both levels by 0.1 V either way moves the
       overdrive by 4 to 11 mV (recorded once, not in CI).
   * - R32
     - medium
     - 1 nH bond wires on rf_p and rf_n make the stage oscillate in common
       mode far above the band at ff_cold without drive.
     - The input is specified at the pads, with no bond wire.
     - Datasheet operating conditions, no bench.
   * - R33
     - high
     - At 1.98 V and 85 C a code step's dip on vcas flips the hold latch and
       vbias falls 553 mV.
     - The latch cuts its sense pull-up. en low or a low vcas resets it.
     - Code-step rows, every corner.
