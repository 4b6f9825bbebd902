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

RESULTS_TABLE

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
