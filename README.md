# Lograd

Lograd is a 2.4 GHz transmit power amplifier for the last stage of an IEEE 802.15.4 sensor-node radio, designed at transistor level on SKY130. It is a single-stage pseudo-differential cascode whose power devices are split into segments of one, two and four units, so a three-bit code selects seven power levels and code 000 shuts the amplifier down. A replica bias holds the gate of every power device at its threshold plus about 34 mV, so the class-AB quiescent point follows process, supply and temperature. The design ports the amplifier of *0.18 μm CMOS Low Voltage Power Amplifier for WSN Application* (sections 2 and 3) to a 1.8 V supply, with the input and output networks on chip.

```
 rf_p ─┐                   ┌──────────────┐             ┌────────────────┐
       ├─ lograd_match_in ─ gp, gn ─► lograd_core ─ dp, dn ─► lograd_match_out ─► ant
 rf_n ─┘        ▲          │ 7 units/side │             │ chokes, balun  ├─► ant_rtn
                │ vbias    │ + replica    │             └────────────────┘
           lograd_bias ◄──► rep_g, rep_d  │
                ▲ en       └──────▲───────┘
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

Every figure below comes from the schematic at the typical corner (tt, 1.8 V, 27 C), from the run `signoff sim signoff/lograd.toml BENCH --corner tt` of the bench named in the last column, which is what `make` runs. No layout is drawn yet, and the Python model is not built yet.

| Figure | Specification | tt, schematic | Bench |
|---|---|---|---|
| Output P1dB, code 111 | at least 5 dBm | 10.22 dBm | compression |
| PAE at P1dB, code 111 | at least 15 %, stretch 25 % | 29.98 % | compression |
| DC power at P1dB, code 111 | at most 36 mW | 34.01 mW | compression |
| Gain expansion, code 111 | at most 1.5 dB (project) | 0.08 dB | compression |
| Transmit gain, code 111, -20 dBm | at least 10 dB | 16.15 dB | transmit |
| Largest non-harmonic line at the antenna | at most -40 dBc (project) | -83.2 dBc | transmit |
| Small-signal gain at 2.44 GHz, code 111 | at least 10 dB | 16.05 dB | sparam |
| Smallest gain step, 001 to 111 | at least 0.5 dB | 1.25 dB (110 to 111) | sparam |
| Stability factor mu, 0.5 to 6 GHz, every code | above 1 | 1.149 | sparam |
| Common-mode mu, 0.5 to 6 GHz, every code | above 1 (project) | 1.085 | sparam |
| S11 at 2.44 GHz, code 111 | stretch, at most -10 dB | -12.31 dB | sparam |
| Replica gate overdrive | 22 to 46 mV | 39.7 mV | bias |
| Replica gate overdrive, 30 mismatch samples | 22 to 46 mV | 33.5 to 44.8 mV | bias |
| Bias loop phase margin | at least 60 deg | 64.2 deg | loop |
| Bias settling after power-up and wake-up | at most 10 us | 0.05 and 0.23 us | startup |
| Common-mode ring-down to 1 %, no drive, every code | at most 75 ns (project) | 29.2 ns | kick |
| Common-mode ring-down to 1 %, -5 dBm drive, every active code | at most 150 ns (project) | 51.0 ns | kick_drive |
| Output match loss, Q = 10 coils | at most 1.6 dB (project) | 1.30 dB | match_loss |
| Delay of en after a held 000 | 0.7 to 4 us (project) | 1.03 us | switch |

At the other corners the replica's overdrive is not held yet: the whole sign-off gives -4.2 mV at ss_cold, 60.3 mV at ss_hot and 3.6 mV at ff_cold (schematic), and the gain expansion at ss_cold follows from it. These rows, with the others not met yet and the parts not built yet, are listed with their figures in `signoff/pending`, which CI prints.

![Gain, output power and PAE of code 111 against drive](doc/compression_tt.png)

![Gain of every code against frequency](doc/gain_codes_tt.png)

The two plots are made by `make plots` (`scripts/plots.py`) from the typical-corner runs of `make`.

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
| Bias | A diode fed through a resistor | A replica stack regulated by an amplifier, fed from a reference of MOS devices only | A reference of the form V/R moves with the poly resistors by about 14 %, independently of the transistors. |
| Networks | Board parts and the kit's spiral models | Lumped coils with a Q of 10 on chip, kit capacitors and resistors | The whole amplifier is one block for the radio's designers. |
| Output return | Shared ground | The antenna returns on its own pad (`ant_rtn`) | The output current stays out of the vss bond wire. |
| Common mode | Not treated | A series trap at the input coil's centre tap and a resistive damper between the drains | The stage has no tail and the lattice balun is nearly open to the common mode, so the common mode has the full gain of the stage. |
| Bias current | Not given | More than 1 mA, most of it in the replica | The replica is 25 um2 for matching. The unit bench gives 0.39 mA for 48 um at 34 mV of overdrive at tt (schematic), so the 168 um replica alone carries about 1.4 mA. |

## Using it

Two commands on a fresh machine do all the set-up:

| Command | What it does |
|---|---|
| `make` | Builds the Python environment, runs every bench at the typical corner and prints the table of results |
| `make check` | Builds the gm/ID tables, runs the tests, prints `signoff/pending` and runs the whole sign-off, as CI does |

The benches need ngspice and the sky130A kit under `$PDK_ROOT`, and the sign-off needs `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, each with its figure and reason, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

One bench at one corner runs with `signoff sim signoff/lograd.toml BENCH --corner tt` (the corners are tt, ss_cold, ss_hot and ff_cold). `make gmid` writes the gm/ID look-up tables of both power devices to `build/gmid/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the top `lograd_pa.spice` |
| `models/` | The coil model (Q = 10 at 2.44 GHz), the only ideal element of the amplifier |
| `benches/` | ngspice decks, the board and package models they share, and their post scripts |
| `lograd/` | Measurement code that the post scripts call |
| `tests/` | pytest tests of the measurement code |
| `scripts/` | The gm/ID sweep and the table of results |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | The design review and the notes on design failures |
