Lograd segment switch, a short pass through 000 and a held 000
.include ../cells/lograd_switch.spice
.include ../cells/lograd_core.spice
.include board.spice

* supply, and the core's cascode gates as the lines' load
Xsupply vdd vss board_supply
Xcore vss vss vdd vdd cas1 cas2 cas4 vss rep_d vdd vss lograd_core
Rrep rep_d vdd 10k

* code 111, a 0.5 us pass through 000 at 2 us, then 000 held from 5 us
Vcode code_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd} 5u {vdd} 5.001u 0)
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k
Xswitch code0 code1 code2 cas1 cas2 cas4 en vdd vdd vss lograd_switch

* use Gear integration, because trapezoidal steps stalled for minutes in a mismatch sample at ff_cold
.option method=gear

.control
set num_threads=1
save v(en) v(cas1) v(cas4) v(vdd) v(vss)
tran 5n 10u 0 5n
let en_level = v(en) - v(vss)
let supply = v(vdd) - v(vss)
meas tran supply_v find supply at=1.9u
meas tran en_pass_min_v min en_level from=2u to=3u
meas tran cas4_on_v find v(cas4) at=1.9u
meas tran cas4_off_v find v(cas4) at=2.4u
let half = supply_v / 2
meas tran en_fall_s when en_level=half fall=1 from=5u
let en_pass_min_frac = en_pass_min_v / supply_v
let en_hold_us = (en_fall_s - 5u) * 1e6
print en_pass_min_frac en_hold_us cas4_on_v cas4_off_v
.endc
.end
