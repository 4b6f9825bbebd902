# Lograd

Lograd is a 2.4 GHz transmit power amplifier for the last stage of an IEEE 802.15.4 sensor-node radio, designed at transistor level on SKY130. It is a single-stage pseudo-differential cascode whose power devices are split into segments of one, two and four units, so a three-bit code selects seven power levels and code 000 shuts the amplifier down. A replica bias holds the gate of every power device at its threshold plus about 34 mV, so the class-AB quiescent point follows process, supply and temperature. The design ports the amplifier of *0.18 μm CMOS Low Voltage Power Amplifier for WSN Application* (sections 2 and 3) to a 1.8 V supply, with the input and output networks on chip.

```
 rf_p ─┐                   ┌──────────────┐             ┌────────────────┐
       ├─ lograd_match_in ─ gp, gn ─► lograd_core ─ dp, dn ─► lograd_match_out ─► ant
 rf_n ─┘        ▲          │ 7 units/side │             │ chokes, balun  ├─► ant_rtn
                │ vbias    │ + replica    │             └────────────────┘
           lograd_bias ◄──► rep_g, rep_d, rep_cas
             ▲ en  │ vcas  └──────▲───────┘
             │     ▼              │
 code0..2 ─► lograd_switch ─ cas1, cas2, cas4
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | Differential RF input, 50 Ω differential (25 Ω a side to ground), AC coupled |
| ant | output | Single-ended RF output into a 50 Ω antenna |
| ant_rtn | return | The antenna's return, bonded on its own pad so that the output current stays out of vss |
| code0, code1, code2 | input | Static power code, 1.8 V CMOS levels; code0 enables the one-unit segment, code2 the four-unit segment; 000 is shutdown |
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | Substrate and RF ground |

## Results

The figures below come from the whole sign-off (`make signoff`, which runs `signoff run` on both configurations) over the nine corners of `signoff/lograd.toml`: the four locked ones (tt at 1.8 V and 27 C, ss_cold, ss_hot, ff_cold) and five crossings (each process with the opposite passive corner, and ff at 85 C and 1.62 V). lograd_core is simulated from its drawn layout, extracted by Magic with capacitance only and folded back into multi-finger devices, and every other block from its schematic. The model rows come from the Python model that the model bench fits at each corner from its own runs of the whole amplifier. The run was `make signoff` in the work tree on the design of commit 7748437, and the clean clone below gave the same values. The overdrive rows run at 1.62 and 1.98 V at every corner, and overdrive_mismatch also over 30 mismatch samples at each locked corner.

| Figure | Specification | tt | Worst corner | Bench |
|---|---|---|---|---|
| Output P1dB, code 111 | at least 5 dBm | 10.31 dBm | 8.50 dBm, ss_cold_low_rc | compression |
| PAE at P1dB, code 111 | at least 15 %, stretch 25 % at tt | 31.58 % | 19.84 %, ff_cold | compression |
| DC power at P1dB, code 111 | at most 36 mW at tt | 33.05 mW | | compression |
| Gain expansion, code 111 | at most 1.5 dB (project) | 0.32 dB | **2.08 dB, ss_hot (unmet)** | compression |
| Shift of P1dB with the reference at -35 dBm | at most 0.3 dB (project) | 0.00 dB | 0.04 dB, ff_cold | compression |
| Gate peak at the rated input of 3 dBm | at most 1.8 V (project) | 1.63 V | 1.75 V, ff_cold | stress |
| Transmit gain, code 111, -20 dBm | at least 10 dB | 16.62 dB | 10.92 dB, ss_hot | transmit |
| Largest non-harmonic line at the antenna | at most -40 dBc (project) | -74.7 dBc | -73.3 dBc, ss_cold_low_rc | transmit |
| Small-signal gain at 2.44 GHz, code 111 | at least 10 dB | 16.57 dB | 10.72 dB, ss_hot | sparam |
| Smallest gain step, 001 to 111 | at least 0.5 dB | 1.20 dB | 1.07 dB, ff_cold | sparam |
| Stability factor mu, 0.5 to 6 GHz, every code | above 1 | 1.107 | 1.059, ff_cold | sparam |
| Common-mode mu, 0.5 to 6 GHz, every code | above 1 (project) | 1.064 | 1.036, ff_cold | sparam |
| S11 at 2.44 GHz, code 111 | stretch, at most -10 dB | -11.14 dB | -6.81 dB, ff_cold_high_rc (unmet, stretch) | sparam |
| Replica gate overdrive | 22 to 46 mV | 30.2 to 31.4 mV | 29.7 mV at ss_cold and 1.62 V, 38.4 mV at ff_cold_high_rc and 1.98 V | bias |
| Replica gate overdrive, 30 mismatch samples | 22 to 46 mV | | 25.6 mV, ss_cold at 1.62 V (sample 9); 39.9 mV at most | bias |
| Replica loop phase margin | at least 60 deg | 76.6 deg | 73.5 deg, ff_cold | loop |
| Summing amplifier, follower and cascode-level loops | at least 60 deg (project) | 75.6, 74.8, 85.2 deg | 65.6 deg (summing, ss_hot_low_rc) | loop_sum, loop_follower, loop_level |
| Bias settling after power-up and wake-up | at most 10 us | 2.30 us | 4.77 us, ss_cold | startup |
| Peak supply current in power-up and wake-up | at most 35 mA (project) | 13.5 mA | 29.1 mA, ff_cold | startup |
| Replica level dip, line and vbias settling in a code step | 10 mV, 5 us, 1 us (project) | 1.6 mV, 2.36 us, 0.04 us | 2.7 mV at ff_cold, 2.99 us at ff_hot_high_rc, 0.05 us at ss_hot | code_step |
| vbias excursion in a code step | at most 15 mV (project) | 10.5 mV | 11.6 mV, ff_cold | code_step |
| Common-mode ring-down, no drive, every code | at most 75 ns (project) | 31.6 ns | 44.9 ns, ff_cold_high_rc | kick |
| Common-mode ring-down, -5 dBm drive, every active code | at most 150 ns (project) | 54.0 ns | 71.7 ns, ff_cold_high_rc | kick_drive |
| Output match loss, Q = 10 coils | at most 1.6 dB (project) | 1.43 dB | 1.55 dB, ss_cold_low_rc | match_loss |
| Cascode pole at quiescent | at least 6.1 GHz (project) | 7.48 GHz | **4.17 GHz, ss_hot (unmet)** | core |
| Delay of en after a held 000 | 0.7 to 4 us (project) | 1.03 us | 0.76 us, ff_cold | switch |
| Model output P1dB against the transistors, code 111 | at most 0.7 dB | 0.01 dB | 0.20 dB, ff_cold_high_rc | model |
| O-QPSK margin to the mask at P1dB, after the amplifier | at least 0 dB | 31.9 dB | 30.4 dB, ss_hot_low_rc | model |
| Smallest step of the model's gain, 001 to 111 | at least 0.5 dB (project) | 1.20 dB | 1.07 dB, ff_cold | model_gain |

Every unmet row is listed with its figure and reason in `signoff/pending`, which CI prints: the gain expansion at ss_hot and the cascode pole at ss_hot, each with its attempts in `doc/failures.rst`. Three planted faults were caught in the same runs: a hold resistor ten times too short in lograd_switch (row enable_hold), the drivers of code1 and code2 wired to each other's cascode-gate line (row model_gain_step), and, in the core's configuration, the replica's cascode drawn onto cas1 (LVS).

The datasheet, `doc/datasheet.rst`, gives every row at tt and at its worst corner with its source, the pins, ratings and operating conditions, the gain and current of every code, the harmonics, the device extremes at P1dB, the model and the comparison with the published design. Its plots are made by `make plots` (`scripts/plots.py`) from their own `signoff sim` runs with the extracted core.

![Gain, output power and PAE of code 111 against drive](doc/compression.png)

The drawn core has its own configuration, `signoff/lograd_core.toml` (kind analog), which ends in SIGNOFF PASS: Magic DRC with the kit's full rules and the kit's KLayout deck find no error, netgen matches the layout to `cells/lograd_core.spice`, and the core bench on Magic's own extraction gives a smallest step of the short-circuit drain current of 1.34 dB (row core_gain_step, at least 0.5 dB) at tt, ss_hot and ff_cold.

### The stage across the current spread

The replica holds the units at a constant overdrive, which holds their inversion level and not their current: the quiescent current of a side spans 0.54 to 2.4 times tt, from ss_hot to ff_cold. The gain binds at ss_hot and the PAE at P1dB at ff_cold. Three changes hold both ends:

- The enabled cascode gates sit at vcas, a level from lograd_bias referred to vss (the Vgs of a cascode finger at the units' peak current density, plus 0.18 V over poly), 1.41 to 1.71 V over the corners. With the gate at vdd the cascode reached its knee first at ff_cold. At P1dB at ff_cold the midp trough is now 0.29 V and the PAE rose by about 5 points. The replica's and the knee's cascodes sit on rep_cas, a separate copy of the level, so that a code step's charge on the lines dips rep_cas by at most 2.7 mV.
- The units are 64 um of common-source device under 100 um of cascode (48 and 80 um before), for the gain at ss_hot.
- The drain load is 300 ohm differential, where the Q = 10 chokes keep the output loss under 1.6 dB at every corner.

Shunt feedback from drain to gate and an overdrive tilted lower at ff_cold were tried side by side with these and are not placed: the feedback traded 0.4 dB of gain at ss_hot for each point of PAE at ff_cold, and the tilt gave 0.2 points and rested on an absolute resistor. At tt and the slow corners the midp trough at P1dB falls to 0.07 to 0.14 V, so there the common-source device leaves saturation at the trough. The compression bench prints the drain peak, the midp trough, the cascode gate's low point and vcas at the P1dB drive:

| Corner | Drain peak (V) | midp trough (V) | Cascode gate low (V) | vcas (V) |
|---|---|---|---|---|
| tt | 3.16 | 0.11 | 1.52 | 1.53 |
| ss_cold | 2.72 | 0.11 | 1.50 | 1.51 |
| ss_hot | 2.78 | 0.07 | 1.47 | 1.48 |
| ff_cold | 3.15 | 0.29 | 1.54 | 1.55 |
| ff_hot_high_rc | 3.36 | 0.10 | 1.40 | 1.41 |

### Replica reference

The replica's reference is a threshold-referenced knee: a device of the replica's geometry whose gate an extractor of long devices holds at its threshold plus 34 mV, with its drain on a cascode at rep_cas like the replica's, mirrored twice into rep_d. The overdrive is 29.7 to 38.4 mV at every corner and supply end, within 29.5 to 38.5 mV, which keeps 4 sigma of mismatch (sigma near 1.85 mV) inside 22 to 46 mV. Moving vcas and rep_cas together by 0.1 V moves it by 3.4 to 9.2 mV (bias bench with both levels shifted, extracted, run once and not in CI), so the level generator's own spread is part of the overdrive's. The bias block with its replica and the level generator draws 1.80 to 1.96 mA at tt (1.62 to 1.98 V), 1.29 mA at ss_hot and 3.87 mA at ff_cold.

`make mismatch` ran 300 samples of the bias bench (seeds 1 to 300) at each locked corner and supply end on the extracted core, on the design of commit 7748437, and none of the 2400 lies outside 22 to 46 mV:

| Corner | Mean | Sigma | Lowest, sample | Highest, sample |
|---|---|---|---|---|
| tt, 1.62 V | 31.38 mV | 1.89 mV | 26.96 mV, 157 | 35.61 mV, 91 |
| tt, 1.98 V | 30.15 mV | 1.92 mV | 25.82 mV, 88 | 35.00 mV, 99 |
| ss_cold, 1.62 V | 29.67 mV | 1.93 mV | 25.13 mV, 288 | 34.11 mV, 91 |
| ss_cold, 1.98 V | 31.36 mV | 1.91 mV | 26.93 mV, 157 | 35.70 mV, 91 |
| ss_hot, 1.62 V | 37.05 mV | 1.91 mV | 32.51 mV, 157 | 41.33 mV, 91 |
| ss_hot, 1.98 V | 36.67 mV | 1.93 mV | 32.26 mV, 60 | 41.49 mV, 99 |
| ff_cold, 1.62 V | 37.26 mV | 1.80 mV | 33.06 mV, 157 | 41.35 mV, 91 |
| ff_cold, 1.98 V | 37.93 mV | 1.82 mV | 33.77 mV, 157 | 42.27 mV, 99 |

The sigma is 1.80 to 1.93 mV, a little over the 1.85 mV of the plan at the slow corners and tt, so ss_cold at 1.62 V sits 3.97 sigma from 22 mV (29.67 less 22 mV is 7.67 mV).

A latch holds rep_g low at power-up and at every wake-up until vcas has passed 0.77 to 1.34 V, so that the units never see a full vbias while their lines rise. Once set, the latch cuts its own sense pull-up, so a code step's dip on vcas (down to 0.86 V at 1.98 V and 85 C) cannot release it while en is high. en low resets it, and so does vcas below an nfet threshold, which covers power-up. The code-step rows run at every corner. Every ordered step between active codes and every 0.5 us pass through 000, each started from its first code's operating point, held every code-step limit at ff_hot_high_rc, ff_hot_low_vdd, ff_cold, ss_cold and at tt, 85 C and 1.98 V, and so did 20 mismatch samples of the code-step bench at tt and at ff with typical passives, both at 85 C and 1.98 V (scratch copies of the code-step deck on the extracted core, run once and not in CI).

The loops of lograd_bias each have a bench of their own, opened at a gate with the real load on both sides by a two-run voltage and current injection: the replica loop (loop, crossing 13 to 37 MHz), the knee's summing amplifier (loop_sum), the mirror-gate follower (loop_follower) and the cascode level's threshold reference (loop_level).

### Crossings

Every crossing corner is in the sign-off, so every bench runs there and each case is a row. `make crossings` runs the shortest bench of each block (core, bias, the four loops, switch, match_loss and sparam) at ss_cold and the five crossings outside CI.

### Drawn core

![The drawn core](doc/layout_core.png)

`make gds` draws lograd_core with `scripts/draw_core.py` into `build/gds/lograd_core.gds` (150.0 um x 28.0 um). The common-source fingers (4 um x 0.15 um) form one row and the cascode fingers (10 um x 0.5 um, inside the thick-oxide marker) the row above, each unit's sixteen common-source fingers directly under its ten cascode fingers. Each side holds its units in the order 4 2 4 1 4 2 4 and the two sides mirror each other about the replica at the centre. Every island ends in a dummy finger whose terminals all sit on one net. Gates enter from below on met2, drains leave from above on met3, and the vss strap lies between them. The replica's cascode gate line is its own port, rep_cas. A substrate tap ring surrounds the array.

`make extract` extracts the layout with `signoff extract` and folds Magic's 446 fingers into 34 multi-finger devices with every capacitance kept (`scripts/fold_extracted.py`, which refuses any instance parameter that it does not carry). The compression bench took 139 s at tt on the folded netlist against 115 s on the schematic. The threshold probes of the benches are a unit device's own instance, because the kit's corner threshold term follows an instance's total width (see the notes on design failures).

### CI time

A clean clone of 94cf4e9 with an empty HOME passed `.ci/run` in 20.7 minutes on 8 cores: 76 tests, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the amplifier with both circuit faults caught, and 152.1 core-minutes in 533 runs. The amplifier's rows took 19.4 minutes and its two faults 21 s, because the swapped-driver fault reruns `model_gain`, which gives the model's small-signal gain of every code alone. It gave the figures of the work-tree sign-off above, value for value. The kick benches run each code on its own, which spreads them over the cores. `.ci/run` prints each bench's core-minutes (`scripts/bench_minutes.py`):

| Bench | Core-minutes a corner | Nine corners, samples included |
|---|---|---|
| kick_drive | 5.9 to 7.2 | 58.2 |
| compression | 2.9 to 3.5 | 30.3 |
| kick | 2.3 to 2.6 | 21.7 |
| model | 2.1 to 2.2 | 19.7 |
| bias (30 samples at two supplies at each locked corner) | 1.8 to 1.9 locked, 0.1 crossing | 7.9 |
| transmit | 0.6 | 5.4 |
| code_step | 0.4 | 3.7 |
| every other bench | under 0.5 | 5.3 |

The compression bench costs 1.5 times what it did before, because it reads P1dB on 0.1 dB steps.

## Bench environment

Every bench places the amplifier in the same package and board, described in `benches/board.spice`. You should keep the package at least this good when you place Lograd, because the common-mode stability rests on it.

| Element | Model |
|---|---|
| Source | Two 25 Ω halves in antiphase at the input pads, with no bond wire, referenced to the board ground, with the tone's envelope ramped in |
| vdd | One bond wire, 1 nH and 0.1 Ω, from an ideal 1.8 V board supply |
| vss | Two bond wires in parallel, 0.5 nH and 0.1 Ω |
| Antenna | 50 Ω radiation resistance in a series resonator at 2.44 GHz (loaded Q of 2), reached through 1 nH bond wires on ant and on ant_rtn |
| Code pins | 1 kΩ source resistance |

## Departures from the published design

| Choice | Published design | Lograd | Why |
|---|---|---|---|
| Supply | 1 V | 1.8 V (1.62 to 1.98 V) | The kit's core supply. The cascodes are g5v0d10v5 devices, so each drain can swing near twice the supply. |
| Power control | Switch devices in the power path | The segments' cascode gates are switched, and every common-source gate stays on the input | The input capacitance and the input match change little with the code. |
| Bias | A diode fed through a resistor | A replica stack regulated by an amplifier, fed from a threshold-referenced knee | A reference of the form V/R moves with the poly resistors by about 14 %, independently of the transistors. The knee's extractor is biased from one poly resistor, but its output moves by only -1.25 and +0.5 mV at tt for a resistor 14 % off, and its summing network uses resistor ratios only. |
| Cascode gates | At the supply | Enabled at vcas, a level referred to vss from the bias block: a cascode finger's Vgs at the peak current density plus the common-source Vdsat and 50 mV, or the supply where that lies above it | With the gate at vdd the cascode reaches its knee first at ff_cold, so the compression there was the cascode's and not the supply's. The lower gate leaves the common-source device saturated at the trough at ff_cold, which lifts the PAE at P1dB there by about 5 points and lowers the DC power at tt. |
| Networks | Board parts and the kit's spiral models | Lumped coils with a Q of 10 on chip, kit capacitors and resistors | The whole amplifier is one block for the radio's designers. |
| Output return | Shared ground | The antenna returns on its own pad (`ant_rtn`) | The output current stays out of the vss bond wire. |
| Common mode | Not treated | A series trap at the input coil's centre tap and a resistive damper between the drains | The stage has no tail and the lattice balun is nearly open to the common mode, so the common mode has the full gain of the stage. |
| Bias current | Not given | About 2 mA at tt, most of it in the replica and the knee | The replica is 25 um2 and the knee 12.6 um2 for matching, and both run at the units' current density. |
| Stage | Not given | 64 um units at a constant overdrive of about 34 mV, a 300 ohm load, no feedback | The constant overdrive spreads the quiescent current 0.54 to 2.4 times tt, so the units' width sets the gain at ss_hot and the cascode level the PAE at ff_cold. Shunt feedback was tried and cost gain at ss_hot for each point of PAE. |
| Second harmonic | Not treated | A 3.43 nH coil across the drain damper's resistor, resonant at 4.88 GHz | The drains' second harmonic is common mode, and the short raises the common-mode mu near 4.5 GHz at ff_cold. |

## Using it

Two commands on a fresh machine do all the set-up:

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, draws and extracts the core, runs every bench at the typical corner and prints the table of results |
| `make check` | Builds the gm/ID tables, runs the tests, prints `signoff/pending`, runs both sign-off configurations and prints each bench's core-minutes, as CI does |

The benches need ngspice and the sky130A kit under `$PDK_ROOT`, and the sign-off needs `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each with its figure and reason, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

After `make`, one bench at one corner runs with `signoff sim signoff/lograd.toml BENCH --corner tt` in any shell (the corners are tt, ss_cold, ss_hot, ff_cold and the five crossings). The post scripts run with the environment that `make` builds in `build/venv`, so this command fails until `make` (or `make venv extract`) has run.

| Command | What it does |
|---|---|
| `make gmid` | Writes the gm/ID look-up tables of both power devices to `build/gmid/` |
| `make gds` | Draws the core into `build/gds/` |
| `make extract` | Draws, extracts and folds the core into `build/extracted/` |
| `make mismatch` | 300 samples of the bias bench at tt, ss_cold, ss_hot and ff_cold at both supply ends, with mean, sigma and worst sample (about 6 minutes on 8 cores) |
| `make crossings` | The shortest bench of each block at ss_cold and the crossing corners |
| `make plots` | Runs compression, sparam and model at tt and ff_cold and the bias bench over temperature and supply at each process, then draws the datasheet plots and the layout picture (about 5 minutes on 8 cores) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block and the top `lograd_pa.spice` |
| `models/` | The coil model (Q = 10 at 2.44 GHz), the only ideal element of the amplifier |
| `benches/` | ngspice decks, the board and package models they share, their post scripts, and the model bench (`model.py`, which runs `sparam.sp` and `model_drive.sp` itself) |
| `lograd/` | Measurement code that the post scripts call, the behavioural model (`model.py`) and the O-QPSK record and mask (`oqpsk.py`) |
| `tests/` | pytest tests of the measurement and model code, and in `faults/` the planted faults that sign-off applies to a copy |
| `scripts/` | The gm/ID sweep, the core's drawing, folding and picture, the mismatch summary, the bench minutes and the table of results |
| `signoff/` | The sign-off configurations of the amplifier and of the drawn core, the locked limits and the list of open items |
| `doc/` | The datasheet with its plots, the design review and the notes on design failures |
