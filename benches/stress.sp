Lograd device stress, code 111, at the rated input
.include ../cells/lograd_pa.spice
.include board.spice

* drive at the rated available input power; each 25 ohm half carries half the differential peak
.param rated_dbm=3
.param drive_dbm={rated_dbm}
.param amplitude={0.5*sqrt(400*1e-3*pow(10, drive_dbm/10))}
Xsupply vdd vss board_supply
Xsource rf_p rf_n board_source amplitude={amplitude} freq=2.44e9 rise=5n
Xantenna ant ant_rtn board_antenna
Xcode0 code0 board_code level={vdd}
Xcode1 code1 board_code level={vdd}
Xcode2 code2 board_code level={vdd}
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

.control
set num_threads=1
save v(xpa.gp) v(xpa.gn) v(xpa.dp) v(xpa.dn) v(xpa.cas4) v(vss)
tran 4p 30n 0 4p
let gate_p = v(xpa.gp) - v(vss)
let gate_n = v(xpa.gn) - v(vss)
let drain_p = v(xpa.dp) - v(vss)
let drain_n = v(xpa.dn) - v(vss)
let cascode_gate = v(xpa.cas4) - v(vss)
wrdata stress.dat gate_p gate_n drain_p drain_n cascode_gate
.endc
.end
