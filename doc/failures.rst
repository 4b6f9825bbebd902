Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
schematic, from ``signoff sim`` runs of the named bench and corner unless a
note says otherwise.

Bias and reference
------------------

Replica overdrive misses at three of the four corners
   The bias bench gives 39.7 mV at tt but -4.2 mV at ss_cold, 60.2 mV at
   ss_hot and 3.5 mV at ff_cold, against 22 to 46 mV. A reference of fixed
   inversion level holds the replica's current density, but the current
   density that gives 34 mV above the kit model's threshold is not a fixed
   inversion level. It is 8.4 uA/um at tt and 27 C, 11.3 at tt and -40 C,
   6.6 at tt and 85 C, 7.8 at ss and -40 C, 4.5 at ss and 85 C and 20.7 at
   ff and -40 C (plain ngspice runs of the replica alone). The ff model moves
   the current curve by about 86 mV against ss while its reported threshold
   moves by only 39 mV, and with gm/ID near 14.5 a 10 % current error moves
   the overdrive by about 7 mV. Three attempts were recorded:

   1. Beta multiplier of nfet_01v8 with a triode nfet of L = 4 um in place of
      the resistor (the committed first cut): the figures above.
   2. The same with the triode gate driven from vdd or from a diode stack, an
      Oguey-type reference and an on-current reference, with ideal mirrors:
      spreads of 23 to 75 mV over the four corners against a 24 mV window.
   3. The reference diode run at the replica's own current density: 40, 50,
      66 and 43 mV at tt, ss_cold, ss_hot and ff_cold, a spread of 27 mV,
      at about 1.8 mA a branch under the 30 um2 rule.

   A second round judged three reference families side by side on the bias
   bench at ss, tt and ff, at -40, 27 and 85 C and at 1.62 and 1.98 V (18
   points), with the drawn core where noted:

   4. The first cut's beta multiplier with a bipolar temperature correction
      (a pnp bandgap whose output, mixed with a share of vdd, drives the
      triode device, which runs in weak inversion). Its best sizing gave
      26.9 to 42.2 mV at the 18 points and 26.9 to 40.0 mV at the five
      crossings, at 1.47 mA at tt and 1.62 V. Its mismatch, loop and start-up
      were not run, and a later resizing lost the operating point
      (-505 to 136 mV).
   5. A temperature-flat voltage across an L = 0.15 um triode nfet. Its first
      sizings gave 15.8 to 31.4 mV (low at ff), its last 28.3 to 40.7 mV at
      1.64 mA at tt and 1.62 V. Its mismatch, loop and start-up were not run.
   6. A threshold-referenced knee, now placed in ``cells/lograd_bias.spice``.
      A device of the replica's geometry, 84 um under a copy of the replica's
      cascode so that its drain follows rep_mid, has its gate held at its
      threshold plus 34 mV by a square-law extractor of long devices and a
      summing amplifier with resistor ratios, and its current is mirrored
      twice into rep_d. On the drawn core it gives 30.9 to 38.4 mV at the 18
      points, 31.7 to 38.7 mV at the crossings, every one of 240 mismatch
      samples (30 at each locked corner and supply end) in 27.5 to 42.1 mV
      with sigma 1.7 to 1.9 mV, 2.14 mA at tt, a phase margin of 74 to 79
      degrees and settling in 0.9 to 1.8 us. Its sensitivity budget over
      every device is 2.02 mV sigma against 1.33 mV, dominated by the knee
      (1.41 mV) and the replica (1.00 mV), so the 2.2 mA budget leaves no
      room to meet it. One poly resistor sets the extractor's bias, and a
      14 % change in it moves the overdrive by -1.25 and +0.5 mV at tt.

   The knee holds the overdrive, but the amplifier around it does not hold
   its other rows. At 34 mV the quiescent current of a side is 1.47 mA at
   ss_hot and 6.7 mA at ff_cold against 2.7 mA at tt, where the first cut's
   wrong overdrive (60 and 4 mV) had hidden it. With the knee the small-signal
   gain fell to 8.78 dB at ss_hot. Gate resistors of 6 ohm, a 340 ohm balun
   and 7.6 nH chokes brought it back to 10.18 dB with the output loss at
   1.55 dB, but the compression bench then gave a PAE of 11.5 % at ff_cold
   (40.5 mW of DC power) against 15 %, a gain expansion of 2.35 dB at ss_hot
   against 1.5 dB, and kick_drive did not finish within its 20-minute
   time-out at any of the four locked corners, where the first cut's bias
   finishes in about 7 minutes. The PAE row was met with the first cut, so the knee is not placed
   in lograd_bias yet. The power stage must first be rebalanced for a
   quiescent current that spans 0.54 to 2.4 times its typical value, and
   the rows stay on ``signoff/pending``. The knee is now placed, with the
   stage rebalanced around it (see the stage across the current spread,
   below).

Summing amplifier of the knee with 19 to 22 degrees
   Opened at the gate of its feedback input with a two-run voltage and
   current injection, the summing amplifier had 19 to 22 deg of phase margin
   and rang at 7 MHz in a step transient, while the project's loop bench read
   74 to 79 deg at 0.9 to 4 GHz, which is the replica's local loop through
   its Miller capacitor. A Miller capacitor raised from 0.8 to 3.2 pF alone
   reached only 42 to 50 deg, because the output stage's 0.22 mS puts the
   Miller zero in the right half-plane near 11 MHz and the l = 8 mirror adds
   a pole near 8 MHz. About 10 kohm in series with the capacitor, twice
   1/gm of the output stage, moves the zero into the left half-plane: 65.7
   to 88.3 deg at nine corners and both supply ends. Each loop of
   lograd_bias now has its own bench (loop, loop_sum, loop_follower,
   loop_level), opened at a gate with its real load on both sides.

Mirror-gate follower with 41 to 52 degrees
   A larger damping capacitor alone on knee_t (16 pF) left ff_cold at
   60.8 deg, because the follower's pole at pg (54 uA against about 4 pF of
   mirror gates) sits near 50 MHz. Its series resistor, raised from 50 to
   100 ohm, places a zero near 100 MHz: 65.0 deg at worst (ff_cold, 1.62 V).

Cascode level's reference loop with 45 to 61 degrees
   The threshold-over-resistor reference that sets the cascode level's
   current crossed at 150 to 300 MHz with 44.9 deg at worst (ff_cold,
   1.98 V), with no dominant pole of its own. 2 pF on the sense node
   (cas_b) makes it one: the crossing falls to 20 to 33 MHz with 83 deg or
   more at every corner and supply end.

Overdrive tilt rests on an absolute resistor
   A degenerated knee (about 6 ohm of generic poly in its source) tilts the
   overdrive down where the knee current is highest, and with the summing
   pair's ratio and the network re-centred it gave 29.7 to 38.4 mV over the
   nine corners and both supply ends, ff_cold at 34.1 mV instead of 38.3 mV.
   It bought only 0.15 to 0.2 points of PAE at ff_cold and cost 0.15 dB of
   gain at ss_hot, because P1dB falls with the quiescent current, and the
   resistor's corner moved ff_cold by 2.3 mV, against the rule that the
   reference rests on ratios only. It is not placed. A ratio trim of the
   network's ground leg (59.54 to 64 um) instead lowers every corner by
   about 0.9 mV, so the cascode level's lower drain (below) leaves every
   corner inside 29.5 to 38.5 mV.

Reference stuck in its start-up state
   The second reference device's drain was left off the mirror diode, so the
   loop never closed. It was connected.

Reference current capped near 0.15 mA
   A 60 um2 pfet mirror ran out of headroom with the pfet threshold near 1 V.
   The mirror devices were made 200 um2.

No room for a PMOS-input amplifier
   With the pfet threshold near 1 V, a PMOS pair cannot sense rep_d at half
   of vdd. The amplifier uses an NMOS pair and rep_d is held at 0.6 of vdd.

Loop gain with positive feedback at DC
   With the loop broken at the replica gate, the amplifier's open-loop swing
   drove the units' current through the bond wires' resistance, which closed
   a second loop through vdd and vss. The loop bench feeds the supply
   directly.

Phase margin printed as 417 degrees
   The phase was unwrapped. It is wrapped into (-360, 0] before the margin is
   taken.

Slow recovery after a common-mode kick
   The kick bench gave 218.7 ns to 1 % at code 111 at tt, against 150 ns.
   The trace did not ring; the kick's charge on the gates drained back through
   the 2 kohm centre-tap resistor and the 40 kohm and 3.2 pF bias filter, a
   time constant near 130 ns. The filter resistor was cut to about 1 kohm and
   the centre-tap resistor to 500 ohm, and the ring-down became 29.1 ns.

Start-up figure refused a fast start
   The start-up post script asked the bias to move by 0.2 V after the end of
   the supply ramp, to reject a bias that never started. Once the filter was
   faster the bias was mostly up before the ramp ended and the bench gave no
   figure. The movement is now counted from power-on, and the settling time
   still from the end of the ramp.

Transient stalled in a mismatch sample
   Sample 5 of the bias bench at ff_cold ran for more than seven minutes under
   sign-off, where it takes under a second in plain ngspice. It stalls only
   with trapezoidal integration together with the ``ng_nomodcheck`` setting
   that sign-off uses. The bias, start-up and kick benches use Gear
   integration.

Stage across the current spread
-------------------------------

Gain and PAE lost with the knee in the first stage
   With the knee placed in the stage as it was (48 um units, 270 ohm, gate
   at vdd), the schematic core gave 9.22 dB of gain at ss_hot, where the
   gain expanded by more than 2.4 dB so that the compression bench found no
   P1dB, and 13.71 % of PAE at ff_cold with 42.8 mW of DC power. Three
   directions were tried side by side at tt, ss_hot and ff_cold with the
   compression and sparam benches on the schematic core:

   1. Shunt RC feedback from each drain to its gate (a kit poly resistor in
      series with 1 pF, in a leaf of its own), with the gate resistors, the
      input coil, the series capacitors, the load and the chokes retuned over
      about 120 points (4 to 10 kohm, 270 to 400 ohm, 3.8 to 5.4 nH). The
      best point (8 kohm, 330 ohm, 4.6 nH) gave 10.75 dB at ss_hot but
      14.21 % at ff_cold. Along every lever the trade was about 0.4 dB of
      gain at ss_hot for each point of PAE at ff_cold: 4.3 kohm gave 16.24 %
      at about 9.5 dB. The gain step at ff_cold caps the feedback near
      4.3 kohm, S11 fell to -4 dB at ff_cold, and at 360 ohm the output loss
      reached 1.74 dB. A 3.43 nH coil from the drain damper's midpoint to
      vss, resonant at 4.88 GHz, gave no PAE (14.07 against 14.12 %).
   2. The overdrive tilted lower at ff_cold with the bias block's own
      current cut (above): 0.15 to 0.2 points of PAE at ff_cold, with or
      without 5 kohm of feedback.
   3. The cascode gates' enabled level held at vcas, a level referred to vss,
      below vdd. With a fixed level at ff_cold the drain trough stayed near
      0.8 V, but midp fell from 0.59 to 0.22 V at 1.5 V, so the
      common-source device was left just saturated (0.09 V over its Vdsat)
      and the PAE rose from 13.42 to 18.79 %, while the DC power at tt fell
      from 33.9 to 30.4 mW. Built from lograd_bias with a 470 ohm load and
      6 ohm gate resistors, it gave 11.06 dB at ss_hot and 17.45 % at
      ff_cold, but the output loss rose to 1.69 to 2.02 dB against 1.6 dB,
      because the Q-10 chokes lose more at a higher load (1.62 dB at 330 ohm
      at ff_cold).

   The cascode level is kept, and the load is held at 300 ohm, where the
   output loss is 1.55 dB at worst. The gain at ss_hot is taken from width
   instead: units of 64 um under 100 um cascodes (from 48 and 80 um), with
   6.5 nH chokes and a 3.4 nH input coil, give 11.70 dB at ss_hot, 19.1 %
   at ff_cold and 32.8 mW at tt on the schematic core, with no feedback.
   With vcas a wider unit costs little PAE at ff_cold, because its P1dB
   rises with it (9.0 against 7.8 dBm).

Cascode level followed the supply
   The first vcas generator ran its diode stacks from the bias line, whose
   current follows vdd and the poly corner: vcas moved 0.4 V per volt of
   supply and sat 0.03 V higher at ff_cold than at ss_cold. The stacks now
   run from a threshold-over-resistor current, so the diode's Vgs and the
   resistor's drop hold about 1.41 to 1.71 V over the corners.

Common-source device in triode at the trough at tt
   The cascode level is the Vgs of a cascode finger at the peak current
   density plus a fixed 0.18 V, which leaves the common-source device 0.29 V
   of midp at the P1dB trough at ff_cold but only 0.07 to 0.14 V at tt and
   the slow corners, where it leaves saturation for part of the cycle. The
   rows are met there (P1dB at least 8.5 dBm, PAE at least 25.5 %), so the
   level is left as it is.

Cascode level short of vdd at 1.62 V
   Where the level's target lies above vdd (ss at 1.62 V) it stops about
   0.1 V below vdd (1.48 to 1.51 V) instead of within 20 mV, because the
   lvt feeds have only about 0.1 V across them. Wider (200/1) and longer
   (160/4) feeds did not help. Raising the level by 0.08 V at ss_hot buys
   only 0.14 dB of gain, so it is left.

Replica gate released too early, then held again
   A hold that kept rep_g low until rep_cas rose let it go at once, and the
   die drew 22 mA at tt and 36 mA at ff_cold during start-up. Sensing vcas
   instead held rep_g until the lines were up, but the 0.53 V dip of a
   111 to 000 to 111 step at ff_cold engaged it again and vbias moved by
   639 mV. The hold now senses vcas and latches once vcas has passed about
   1 V.

Hold released by a code step at 1.98 V and 85 C
   At ff_hot_high_rc a code step's charge sharing dipped vcas from 1.41 to
   0.86 V. The hold's 4/0.15 sense pfet, with its gate on vcas, then had
   1.1 V of source-gate voltage and a low threshold, so it out-drove the
   0.42 um latch device. The latch let go and pulled rep_g to vss while en
   stayed high. On the code-step bench's pass 111 to 000 to 111, vbias fell
   by 552.8 mV, rep_cas dipped 28.4 mV and vbias took 2.01 us to settle
   within 1 mV. The code-step rows ran only at ss_cold and ff_cold, where
   the lower supply or the cold threshold leaves the latch in control. On
   scratch copies of the code-step deck, each started from its first code's
   operating point, the steps 001 to 110, 001 to 111 and 010 to 101 and
   every 0.5 us pass through 000 that ends at 101, 110 or 111 released it at
   ff_hot_high_rc. It was also released at ff with typical passives, 85 C
   and 1.98 V, and in sample 6 of 20 at tt, 85 C and 1.98 V. Two attempts
   were recorded:

   1. A latch device of 1.5 um held every step of the bench at
      ff_hot_high_rc (vbias 11.4 mV). The sense pfet then no longer reset
      it with en low. cas_hold stayed at 0.30 V at ss_cold and 0.62 V at
      ff_cold, and at wake-up rep_g rose while vcas was still at 0.54 V.
   2. The latch cuts the sense pull-up through an 8 um pfet gated by
      cas_ok, so no level of vcas releases it while en is high. It is reset
      through cas_ok by en low, or by a detector that trips as vcas falls
      below 0.49 to 0.64 V. The detector covers power-up, where en rises
      with vdd. The hold still lets go at 0.77 to 1.34 V and starts as
      before (settling 4.77 us at ss_cold, 29.1 mA at ff_cold). This is
      placed.

   The code-step rows now run at every corner. On the scratch copies, all
   91 steps and passes met every code-step limit at ff_hot_high_rc,
   ff_hot_low_vdd, ff_cold, ss_cold and at tt, 85 C and 1.98 V, with
   cas_hold at 0 V throughout. So did 20 mismatch samples at tt, 85 C and
   1.98 V and at ff with typical passives, 85 C and 1.98 V (vbias 12.7 mV
   at worst). Those runs use the extracted core and were run once, not in
   CI.

Gain expansion at ss_hot
   The project's row holds the peak gain to 1.5 dB over the gain at
   -30 dBm. At ss_hot the units run at 0.54 times the typical current
   density, which is class-AB expansion and not headroom. It stayed at 1.89
   to 2.14 dB with 4 to 8 kohm of feedback and 270 to 400 ohm of load, at
   2.26 to 2.55 dB with the tilted overdrive, at 2.00 to 2.13 dB with vcas
   raised by 0.08 V or a 400 or 470 ohm load, and at 1.97 dB with the
   wider units. Only a higher overdrive at ss_hot would lower it, which the
   reference's window does not allow. The row stays listed.

Compression read before the gate tank settled
   Steps of 8 cycles instead of 12, to read P1dB on a 0.1 dB grid, gave a
   reference gain 0.6 dB low at tt (16.11 against 16.65 dB) and a P1dB
   reference shift of 1.4 dB at ff_cold, although a longer lead from the
   operating point changed nothing. The gate tank needs about 10 cycles
   after a jump of several dB, and the 5 dB jumps from -35 to -30 dBm were
   read 2 cycles after it. The levels -30, -25, -22 and -20 dBm are now held
   for 24 cycles, and only the fine steps last 8.

Core and switch
---------------

Results depended on a simulator setting
   Trials in plain ngspice gave a threshold 11 mV higher, 40 % more current
   and a pole 1.5 GHz higher than ``signoff sim`` on the same deck, because
   sign-off runs ngspice with ``set ngbehavior=hsa``. Design runs now use the
   same setting. It is also why the first core drew 3.8 mA instead of the
   5.8 mA expected, and the common-source devices were widened from 32 to
   48 um a unit.

Junction perimeters too small
   The first cut's perimeters were smaller than the gate width, which the
   kit's perimeter convention reads as no sidewall capacitance. They were
   recomputed from a strip layout.

Very wide devices fail to load
   A device of w = 1280 um or more in one finger gives "could not find a
   valid modelname". Wide devices use nf.

Common-source drain pole at ss_hot
   The pole is measured on the core bench, which instantiates lograd_core
   with its drains held at vdd and the gates 34 mV above the probe's
   threshold, so that the drawn midp is seen. It gives 7.40 GHz at tt but
   4.09 GHz at ss_hot on the folded extraction (3.97 GHz on Magic's
   per-finger netlist, 8.61 and 4.70 GHz on the schematic), against 6.1 GHz. At 34 mV the units carry only 0.21 mA a side
   at ss_hot, where the cascode is in moderate inversion, so its pole rises
   only as the square root of its current over its width, and the knee
   current at ss_cold sets the width. Three attempts were recorded:

   1. A 60 um cascode (unit bench, schematic): 5.15 GHz, but the knee current
      falls to 16 mA a side against the 20 mA peak.
   2. A deep n-well cascode with its body on its source: no gain, because
      the body transconductance that it gives up also drives the source.
   3. A 64 um cascode, the narrowest that keeps the knee (core and unit
      benches, schematic): 5.12 GHz at ss_hot with 3.09 mA a unit (21.6 mA a
      side) at the knee at ss_cold. Drawn, the midp straps and strips would
      take it back near 4.3 GHz.

   Not fixed. The drawn core keeps midp to minimum contacted strips and one
   0.6 um strap a unit. With the knee placed and the units widened to 64 um
   under 100 um cascodes, the pole is 7.48 GHz at tt and 4.17 GHz at ss_hot
   (core bench, folded extraction), where the units still carry the least
   current. The row stays listed with its figure.

Drawn core
----------

Cascode dummies left LVS three devices over
   The first drawing tied the gates of the cascode row's end dummies to vss
   and both their strips to the drain. netgen drops a dummy only when every
   terminal is on one net, so the layout held three cascode devices more
   than the schematic. The dummies' gates are now contacted to their own
   drain strap.

Nitride cut spacing between cascode gate bars
   Each unit's cascode gate bar had its own nitride poly cut, 0.2 um from the
   next one, against 0.27 um in the kit's KLayout deck. Magic's rules passed
   it. One cut now covers every gate bar of an island.

Per-finger extraction too slow for the whole sign-off
   Magic extracts the core as 362 fingers. The compression bench took 542 s
   at tt on that netlist against 72 s on the schematic (7.5 times). The
   benches now simulate the extraction with each device's fingers folded
   back into one device and every capacitance kept
   (``scripts/fold_extracted.py``), which took 89 s. The core's own
   configuration still simulates Magic's netlist, whose bench is short.

Cascode pole read through the drain swing
   The first core bench fed the drains through the 280 ohm load, as the unit
   bench does for one unit. With seven units on the load, the drains swing
   2.6 V/V at tt and the cascode's own drain coupling reached midp, which
   gave 5.6 GHz at tt and 3.0 GHz at ff_cold, figures of the load and not of
   the pole. The core bench now holds the drains at vdd.

Benches
-------

Driven kick over its time-out
   kick_drive ran two whole amplifiers over seven codes with a 4 ps step and
   took 17 minutes a corner on a loaded machine, against its 20-minute
   time-out. At tt (schematic) the worst ring-down was 50.99 ns at 4 ps in
   535 s, 50.17 ns at 8 ps in 290 s and 48.95 ns at 12 ps in 196 s, with
   every code within 1.2 ns of the 4 ps result at 8 ps and within 2.1 ns at
   12 ps. On the extracted core at 8 ps the whole sign-off then gave 5.0 to
   7.9 core-minutes a corner for this bench alone, over the 6 minutes that a
   bench may take, so it runs at 12 ps.

Matches
-------

Output match lost its chokes
   An output optimisation that weighed only loss dropped the chokes and
   unbalanced the balun. The lattice arms are now held at wL = 1/wC, the
   chokes are kept and the drain load is held near 280 ohm.

Core changed under the matches
   The core's gate capacitance went from 0.37 to 0.55 pF a side and its drain
   capacitance from 0.60 to 0.39 pF when the units were resized, and S11 fell
   to -2.7 dB. Both matches were retuned to the measured values.

Common-mode mu below 1
   sparam gave cm_mu_min 0.776 at tt with six codes below 1. The lattice
   balun passes common mode above 2.44 GHz through its capacitors, the current
   returns through the board and the 0.5 nH vss bond wire, and the bounce on
   the die's vss couples back into the input. A drain damper alone (0.2 to
   1 pF with 10 to 100 ohm) reached 0.95 at a loss of 1.59 dB, a large
   capacitor with a resistor at the input centre tap reached 0.86 because the
   coils hide the resistor above 4 GHz, and a local return from ant_rtn to vss
   made it worse. The fix is a series trap at the input centre tap (0.59 pF
   and 6.1 ohm, resonant with the coils' 1.9 nH of common-mode inductance near
   4.8 GHz) and a small damper at the drains (2 x 0.155 pF to a 149 ohm
   resistor), with the chokes retuned from 9.3 to 7.0 nH. cm_mu_min is now
   1.08 at worst at tt.

Common-mode mu of 1.002 with the wider units
   With the 64 um units, the 3.4 nH input coil and the 300 ohm load, the
   whole sign-off on the extracted core gave a common-mode mu of 1.002 at
   ff_cold (at 4.8 GHz) and 1.016 at ff_cold_high_rc (at 6 GHz). A larger
   input trap helped the first and hurt the second, and more or less damping
   in the trap or the supply feed moved neither by more than 0.02. A 3.43 nH
   coil across the drain damper's resistor, resonant with its two 0.155 pF
   capacitors at 4.88 GHz, shorts the drains' common mode near the second
   harmonic, and with the trap raised from 0.52 to 0.61 pF the common-mode
   mu is at least 1.036 at the nine corners (sparam, extracted), at a cost
   of 0.01 of differential mu at ff_cold.

Singular matrix at the antenna pad
   ant sat between the output's series capacitor and the antenna's resonator
   with no DC path, so the operating point needed gmin stepping and the
   compression run started from a wrong state (3.6 A of supply current at
   time zero). A 20 kohm poly bleed from ant to ant_rtn was added.

Measurement code
----------------

Drive steps one step late
   The compression bench's level source compared ``floor(time/dwell) - 3``
   with whole numbers, and the floating-point result fell just below them, so
   every level came one step late. The comparisons use half-integers.

Supply current read as a voltage
   ``v.xsupply.vsupply#branch`` in a ``let`` line lost everything after ``#``,
   and the compression post script read 3.6 V as the supply current. The deck
   uses ``i(v.xsupply.vsupply)``.

Drive steps judged too coarse
   The check of 0.25 dB steps compared measured levels with no tolerance, and
   a step of 0.2500003 dB failed it. Measured levels are allowed 0.01 dB.

scikit-rf read the port impedances per frequency
   With as many frequency points as ports, scikit-rf took z0 = [25, 25, 50] as
   one value for each frequency. A test caught it, and z0 is now given for
   every frequency.

Overdrive moved with the netlist's finger count
   The kit's corner threshold term of nfet_01v8 is scaled by
   (0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) with w the instance's
   total width, so a 4 um finger on its own has a threshold about 3 mV from
   that of a 48 um, 12-finger instance at ss and ff (none at tt). Magic's
   per-finger netlist therefore gave 33.9 and 34.6 mV at ss_cold and ff_cold
   at 1.62 V where the folded one gave 30.6 and 37.7 mV. In either netlist
   the units and the replica move together, so only a probe of another
   convention reads them wrong. The probe of the bias, start-up, core and
   unit benches is now a unit device's own instance (64 um in 16 fingers),
   with the kit's mult parameter at 70 so that its mismatch is that of ten
   times one side's gate area, and the sign-off simulates the folded
   netlist, whose instances are the schematic's. The replica's 168 um
   instance differs from a unit's by 0.2 mV at ss. Against the earlier
   3360 um probe the figure moved by 0.26 mV. The fold script now refuses
   any instance parameter that it does not carry.

Threshold probe too small, and loading the gate
   The probe device of the bias and start-up benches was sized for the first
   32 um units, so after the units grew to 48 um it held 6.7 times one side's
   gate area instead of ten. Its gate also sat on the amplifier's gate node,
   where 3360 um of gate slowed the start-up bench's settling (0.31 us against
   0.23 us at wake-up). The probe is now 3360 um and sees the gate and drain
   voltages through buffers.

One-bench command failed in a fresh shell
   ``signoff sim signoff/lograd.toml BENCH --corner tt`` ran the post scripts
   with the first ``python3`` on PATH, which lacks the ``lograd`` package and
   scikit-rf, so every bench with a post script failed outside ``make``. The
   posts now run with the project's environment (``build/venv/bin/python``,
   built by ``make``) and the project's root on PYTHONPATH.

Gain at 2.44 GHz read between two sweep points
   The sparam deck swept 0.5 to 6 GHz in 50 MHz steps, so gain_db and
   s11_db were interpolated between 2.40 and 2.45 GHz: 16.06 dB at tt
   against 16.12 dB at 2.44 GHz itself (seen when the model bench, which ran
   its own points at 2.42, 2.44 and 2.46 GHz, disagreed with it). The sweep
   now steps by 20 MHz, which has 2.44 GHz on its grid, and the model bench
   runs the same deck.

Sign-off near 31 minutes with the rebalanced stage
   The whole sign-off in the work tree took 31 minutes (150.4 core-minutes,
   other runs sharing the machine): the 0.1 dB grid made the compression
   bench 1.5 times longer, and each driven kick ran its seven codes in one
   run of 6.4 to 7.5 core-minutes, which started late and set the end. The
   kick benches now run one code a run (the row's ``at = {code = ...}``), and
   a clean clone then took 25.2 minutes, its rows 17.9 instead of 23.0
   minutes, with the same values. The swapped-driver fault still reran the
   whole model bench at every corner (6.2 minutes), so its row reads the
   model's gains from ``model_gain``, the model bench stopped after the
   S-parameters, which runs in seconds.

Model
-----

AM-PM law ran to its bounds
   At tt the ladder of code 111 gives a phase shift of 0.15, 0.40 and 0.68
   deg, then -1.12 deg near P1dB and 6.7 deg at 5 dB past it. A saturating
   law phi_max u / (1 + u) fitted it with phi_max near 2.5e5 deg, and a
   two-term law (phi_1 u + phi_2 u^2) / (1 + u^2) ran to its 90 deg bounds
   with 0.4 to 0.7 deg rms left at codes 001, 100 and 111. The AM-PM is now
   the ladder's own table, linear in dB between its points and held beyond
   them. AM-AM keeps its fitted law, which is what the P1dB comparison tests.

Lower codes compressed above their ladder
   With every code's ladder placed on the input P1dB of code 111 (-4.9 dBm
   at tt), code 001 compressed at 1.6 dBm, 1.5 dB above its top step, so
   its P1dB was extrapolated. A lower code has less drain swing and
   compresses at its gates, at an input P1dB higher by 0.4 to 0.85 times the
   gain that it lacks at tt. Each code's ladder now moves up by half that
   gain, which puts every code's P1dB within 2 dB of its ladder's centre at
   tt, ss_cold, ss_hot and ff_cold.

Last drive window outside the trace
   The drive deck's transient stopped at the last step's end, printed with
   six digits, and the trace ended 0.1 fs before the last window. The run
   now goes 20 ps past it.

CI close to its 30 minutes
   A first clean clone took 28.4 minutes and 148 core-minutes, of which
   kick_drive took 72.8 (4.7 to 9.3 a corner, over the plan's 6). The benches
   other than the model took 1.6 times their core-minutes of the previous
   clean clone with no change to them, so most of the rise is the machine.
   kick_drive was run at tt and ff_cold_high_rc with its largest step at 16
   and 20 ps instead of 12 ps, four runs at once: each took 4.2 to 5.2
   minutes, no faster, because ngspice's truncation-error control sets the
   steps, and the worst ring-downs moved by up to 3.7 ns (53.21 against
   49.51 ns at tt, code 111). The step stays at 12 ps. Cutting kick_drive's
   time needs a cheaper circuit (one amplifier and a stored reference
   trace), which is not written yet. The next clean clone, with only the
   S-parameter grid changed, took 25.4 minutes and 131.5 core-minutes.
