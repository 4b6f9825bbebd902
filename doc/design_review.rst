Design review
=============

The plan of Lograd was reviewed before any design work by readers who had
only the specification and the plan, and again later by a second reader of
the same two documents. Each finding below is a failing case that was worked
through by hand. The table gives its severity, the fix that the design
carries, and the test or run that covers it. A run marked *later* belongs to
a part that is not built yet and is listed in ``signoff/pending``.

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
     - *Later*, with the model: fitter tests on synthetic Rapp and expanding
       curves, and row ``model_p1db``.
   * - R4
     - high
     - Half-sine O-QPSK has a constant envelope, so a memoryless model only
       scales it and the mask margin cannot move under any amplifier fault.
     - The record passes a third-order Butterworth reconstruction filter at
       2 MHz before the model, and the margin is printed before and after
       the amplifier.
     - *Later*, with the model: a linear model and a hard limiter give
       different margins on the filtered record only.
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
       opposite passive corner (row ``overdrive_crossing``). The other blocks'
       shortest benches at the crossings are not run yet and are listed.
   * - R9
     - medium
     - The mismatch budget counted only the replica, so 3 sigma of the
       overdrive reached about 6 to 6.6 mV against 4 mV.
     - Replica of at least 25 um2, mirror and reference devices of at least
       30 um2, probe device of ten times one side's gate area.
     - Row ``overdrive_mismatch`` (30 samples at every corner). The
       300-sample run at ss_cold and ff_cold outside CI is not run yet and is
       listed.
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
