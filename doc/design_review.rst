Design review
=============

The plan of Lograd was reviewed before any design work by readers who had
only the specification and the plan, and again later by a second reader of
the same two documents. A third round (R12 to R18) came from runs of the
first cut at conditions that its sign-off did not reach, and from a reader of
the changed plan for the reference and the drawn core. Each finding below is a failing case that was worked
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
