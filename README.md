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

The figures below come from the sign-off that `.ci/run` made in a clean clone (`make check`, which runs `signoff run signoff/lograd.toml`), over the nine corners of `signoff/lograd.toml`: the four locked ones (tt at 1.8 V and 27 C, ss_cold, ss_hot, ff_cold) and five crossings (each process with the opposite passive corner, and ff at 85 C and 1.62 V). lograd_core is simulated from its drawn layout, extracted by Magic with capacitance only and folded back into multi-finger devices, and every other block from its schematic. The model rows come from the Python model that the model bench fits at each corner from its own runs of the whole amplifier. The overdrive rows run at 1.62 and 1.98 V at every corner. 
| Figure | Specification | tt | Worst corner | Bench |
|---|---|---|---|---|
| Output P1dB, code 111 | at least 5 dBm | 10.28 dBm | 7.33 dBm, ff_cold | compression |
| PAE at P1dB, code 111 | at least 15 %, stretch 25 % at tt | 30.19 % | 16.28 %, ff_cold | compression |
| DC power at P1dB, code 111 | at most 36 mW at tt | 34.24 mW | | compression |
| Gain expansion, code 111 | at most 1.5 dB (project) | 0.03 dB | **2.88 dB, ss_cold (unmet)** | compression |
| Shift of P1dB with the reference at -35 dBm | at most 0.3 dB (project) | 0.04 dB | 0.19 dB, ff_cold | compression |
| Transmit gain, code 111, -20 dBm | at least 10 dB | 16.13 dB | 10.93 dB, ss_cold | transmit |
| Largest non-harmonic line at the antenna | at most -40 dBc (project) | | -83.2 dBc, ss_cold | transmit |
| Small-signal gain at 2.44 GHz, code 111 | at least 10 dB | 16.12 dB | 10.68 dB, ss_cold | sparam |
| Smallest gain step, 001 to 111 | at least 0.5 dB | 1.25 dB | 1.18 dB, ff_hot_high_rc | sparam |
| Stability factor mu, 0.5 to 6 GHz, every code | above 1 | | 1.070, ff_cold | sparam |
| Common-mode mu, 0.5 to 6 GHz, every code | above 1 (project) | | 1.045, ff_cold | sparam |
| S11 at 2.44 GHz, code 111 | stretch, at most -10 dB | -12.51 dB | -8.78 dB, ff_cold_high_rc (unmet, stretch) | sparam |
| Replica gate overdrive | 22 to 46 mV | 39.7 mV (1.8 V) | **-55.1 mV, ff_cold_high_rc at 1.62 V (unmet)** | bias |
| Replica gate overdrive, 30 mismatch samples | 22 to 46 mV | | **-62.7 mV, ff_cold at 1.62 V (unmet)** | bias |
| Bias loop phase margin | at least 60 deg | | 63.1 deg, ff_cold_high_rc | loop |
| Bias settling after power-up and wake-up | at most 10 us | 0.05 and 0.22 us | **no figure at eight corners (unmet)** | startup |
| Common-mode ring-down, no drive, every code | at most 75 ns (project) | | 39.6 ns, ff_cold_high_rc | kick |
| Common-mode ring-down, -5 dBm drive, every active code | at most 150 ns (project) | 49.5 ns | 70.0 ns, ff_cold_high_rc | kick_drive |
| Output match loss, Q = 10 coils | at most 1.6 dB (project) | | 1.45 dB, ss_cold_low_rc | match_loss |
| Cascode pole at quiescent | at least 6.1 GHz (project) | 7.40 GHz | **4.09 GHz, ss_hot (unmet)** | core |
| Delay of en after a held 000 | 0.7 to 4 us (project) | | 0.76 us, ff_cold | switch |
| Model output P1dB against the transistors, code 111 | at most 0.7 dB | 0.14 dB | 0.22 dB, ff_cold | model |
| O-QPSK margin to the mask at P1dB, after the amplifier | at least 0 dB | 32.8 dB | 30.3 dB, ss_cold | model |
| Smallest step of the model's gain, 001 to 111 | at least 0.5 dB (project) | 1.25 dB | 1.18 dB, ff_hot_high_rc | model |

Every unmet row is listed with its figure and reason in `signoff/pending`, which CI prints. Three planted faults were caught in the same runs: a hold resistor ten times too short in lograd_switch (row enable_hold), the drivers of code1 and code2 wired to each other's cascode-gate line (row model_gain_step, -7.9 dB at tt), and, in the core's configuration, the replica's cascode drawn onto cas1 (LVS). The replica's reference is still the first cut's, a beta multiplier that holds a fixed inversion level, so the overdrive falls at the cold corners, rises at the hot ones and follows the supply. A threshold-referenced reference that holds every overdrive row is drawn up in `cells/candidates/lograd_bias_knee.spice` and described below. It is not placed yet, because the power stage around it loses PAE at ff_cold.

The datasheet, `doc/datasheet.rst`, gives every row at tt and at its worst corner with its source, the pins, ratings and operating conditions, the gain and current of every code, the harmonics, the model and the comparison with the published design. Its plots are made by `make plots` (`scripts/plots.py`) from its own `signoff sim` runs with the extracted core.

![Gain, output power and PAE of code 111 against drive](doc/compression.png)

The drawn core has its own configuration, `signoff/lograd_core.toml` (kind analog), which ends in SIGNOFF PASS: Magic DRC with the kit's full rules and the kit's KLayout deck find no error, netgen matches the layout to `cells/lograd_core.spice`, and the core bench on Magic's own extraction gives a smallest step of the short-circuit drain current of 1.34 dB (row core_gain_step, at least 0.5 dB) at tt, ss_hot and ff_cold.

### Replica reference

| Corner | First cut, 300 samples: mean, sigma, worst | Knee candidate, 300 samples: mean, sigma, worst |
|---|---|---|
| ss_cold, 1.62 V | -4.35, 4.48, -19.69 mV (sample 221) | 30.93, 1.85, 26.38 mV (sample 156) |
| ss_cold, 1.98 V | 53.58, 3.00, 62.30 mV (sample 88) | 33.14, 1.84, 28.63 mV (sample 85) |
| ff_cold, 1.62 V | -55.22, 3.50, -66.74 mV (sample 221) | 37.50, 1.71, 42.16 mV (sample 296) |
| ff_cold, 1.98 V | 3.52, 2.30, -3.78 mV (sample 221) | 38.34, 1.74, 42.85 mV (sample 296) |

These come from `make mismatch` (300 samples of the bias bench at ss_cold and ff_cold, both supply ends, extracted core), once on the committed cell, where 1199 of 1200 samples miss 22 to 46 mV, and once with the candidate copied over `cells/lograd_bias.spice`, where none misses. On its own, the candidate gives 30.9 to 38.4 mV at ss, tt and ff, at -40, 27 and 85 C and at both supply ends, and 2.14 mA for the bias block with its replica at tt. Its sensitivity budget is 2.02 mV sigma against the 1.33 mV of the plan.

### Crossings

`make crossings` runs the shortest bench of each block (core, bias, loop, switch, match_loss and sparam) at ss_cold and at the five crossing corners, outside CI. The last run gave: gain at least 10.63 dB, gain steps at least 1.18 dB, mu at least 1.108, common-mode mu at least 1.045, output loss at most 1.45 dB, en hold 0.77 to 1.64 us and loop phase margin at least 63.1 deg. It missed the overdrive (-55.1 to 98.3 mV), the cascode pole (4.09 GHz at ss_hot_low_rc) and the stretch S11 (-8.79 dB at ff_cold_high_rc). Every one of these corners is also in the sign-off, so each case stays a row.

### Drawn core

![The drawn core](doc/layout_core.png)

`make gds` draws lograd_core with `scripts/draw_core.py` into `build/gds/lograd_core.gds` (150.0 um x 28.0 um). The common-source fingers (4 um x 0.15 um) form one row and the cascode fingers (10 um x 0.5 um, inside the thick-oxide marker) the row above, each unit's sixteen common-source fingers directly under its ten cascode fingers. Each side holds its units in the order 4 2 4 1 4 2 4 and the two sides mirror each other about the replica at the centre. Every island ends in a dummy finger whose terminals all sit on one net. Gates enter from below on met2, drains leave from above on met3, and the vss strap lies between them. A substrate tap ring surrounds the array.

`make extract` extracts the layout with `signoff extract` and folds Magic's 446 fingers into 34 multi-finger devices with every capacitance kept (`scripts/fold_extracted.py`). The compression bench took 139 s at tt on the folded netlist, against 115 s on the schematic.

### CI time

A clean clone of the commit before this README's last edit, with an empty HOME, passed `.ci/run` in 25.4 minutes on 8 cores: 72 tests, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the amplifier with both circuit faults caught, and 131.5 core-minutes in 362 runs, faults not counted. The fault runs took 5 minutes of that, most of it the model bench again at every corner for the swapped-driver fault. `.ci/run` prints this table each time (`scripts/bench_minutes.py`).

| Bench | Core-minutes a corner | Nine corners, samples included |
|---|---|---|
| kick_drive | 4.5 to 7.3 | 58.2 |
| compression | 1.8 to 2.3 | 19.9 |
| model | 1.7 to 2.5 | 19.5 |
| kick | 1.8 to 2.2 | 17.9 |
| bias (30 samples at two supplies at each locked corner) | 1.5 to 1.7 locked, 0.1 crossing | 6.8 |
| transmit | 0.5 to 0.8 | 6.2 |
| every other bench | under 0.25 | 3.0 |

The same benches without the model took about 112 core-minutes in this run against 80.9 in the clean-clone run of the last release, and 127.5 in an earlier clean clone of this one, with no change to them but the S-parameter grid, so the machine's speed varies by about 1.6 times between runs. kick_drive is over the plan's 6 core-minutes a bench at several corners (3.6 to 5.7 in the last release's run). Its step does not set its time: at 16 and 20 ps it took as long as at 12 ps, because ngspice's own step control governs (see the notes on design failures).

## Bench environment

Every bench places the amplifier in the same package and board, described in `benches/board.spice`. You should keep the package at least this good when you place Lograd, because the common-mode stability rests on it.

| Element | Model |
|---|---|
| Source | Two 25 Ω halves in antiphase, referenced to the board ground, with the tone's envelope ramped in |
| vdd | One bond wire, 1 nH and 0.1 Ω, from an ideal 1.8 V board supply |
| vss | Two bond wires in parallel, 0.5 nH and 0.1 Ω |
| Antenna | 50 Ω radiation resistance in a series resonator at 2.44 GHz (loaded Q of 2), reached through 1 nH bond wires on ant and on ant_rtn |
| Code pins | 1 kΩ source resistance |

## Departures from the published design

| Choice | Published design | Lograd | Why |
|---|---|---|---|
| Supply | 1 V | 1.8 V (1.62 to 1.98 V) | The kit's core supply. The cascodes are g5v0d10v5 devices, so each drain can swing near twice the supply. |
| Power control | Switch devices in the power path | The segments' cascode gates are switched, and every common-source gate stays on the input | The input capacitance and the input match change little with the code. |
| Bias | A diode fed through a resistor | A replica stack regulated by an amplifier, fed from a reference of MOS devices only | A reference of the form V/R moves with the poly resistors by about 14 %, independently of the transistors. The knee candidate biases its extractor from one poly resistor, but its output moves by only -1.25 and +0.5 mV at tt for a resistor 14 % off. |
| Cascode gates | At the supply | Enabled at vcas, a level referred to vss from the bias block: a cascode finger's Vgs at the peak current density plus the common-source Vdsat and 50 mV, or the supply where that lies above it | With the gate at vdd the cascode reaches its knee first at ff_cold, so the compression there was the cascode's and not the supply's. The lower gate leaves the common-source device just saturated at the trough, which lifts the PAE at P1dB at ff_cold by about 4 points and lowers the DC power at tt. |
| Networks | Board parts and the kit's spiral models | Lumped coils with a Q of 10 on chip, kit capacitors and resistors | The whole amplifier is one block for the radio's designers. |
| Output return | Shared ground | The antenna returns on its own pad (`ant_rtn`) | The output current stays out of the vss bond wire. |
| Common mode | Not treated | A series trap at the input coil's centre tap and a resistive damper between the drains | The stage has no tail and the lattice balun is nearly open to the common mode, so the common mode has the full gain of the stage. |
| Overdrive | Not given | Tilted inside 22 to 46 mV, from about 30 mV at tt and 1.98 V to about 38 mV at ss_hot, and about 34 mV at ff_cold against 38 mV for a flat reference | At a flat overdrive the units' quiescent current spans 0.54 to 2.4 times tt, and the PAE at P1dB binds at ff_cold. A poly resistor of about 6 ohm in the knee's source lowers the overdrive by the knee's own current, so the tilt follows the current density. It rests on that resistor's absolute value, which moves the overdrive at ff_cold by about 2.3 mV between the passive corners. |
| Bias current | Not given | More than 1 mA, most of it in the replica | The replica is 25 um2 for matching. The unit bench gives 0.39 mA for 48 um at 34 mV of overdrive at tt (schematic), so the 168 um replica alone carries about 1.4 mA. |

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
| `cells/` | One hand-written SPICE subcircuit a block, the top `lograd_pa.spice`, and in `candidates/` the knee reference that is not placed yet |
| `models/` | The coil model (Q = 10 at 2.44 GHz), the only ideal element of the amplifier |
| `benches/` | ngspice decks, the board and package models they share, their post scripts, and the model bench (`model.py`, which runs `sparam.sp` and `model_drive.sp` itself) |
| `lograd/` | Measurement code that the post scripts call, the behavioural model (`model.py`) and the O-QPSK record and mask (`oqpsk.py`) |
| `tests/` | pytest tests of the measurement and model code, and in `faults/` the planted faults that sign-off applies to a copy |
| `scripts/` | The gm/ID sweep, the core's drawing, folding and picture, the mismatch summary, the bench minutes and the table of results |
| `signoff/` | The sign-off configurations of the amplifier and of the drawn core, the locked limits and the list of open items |
| `doc/` | The datasheet with its plots, the design review and the notes on design failures |
