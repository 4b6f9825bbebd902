Lograd device stress, code 111, 5.2 dBm at 2.44 GHz
.include ../cells/lograd_pa.spice
.include board.spice

* 10 dB past the input P1dB at tt (-4.8 dBm): 0.575 V a side is 5.2 dBm available
Xsupply vdd vss board_supply
Xsource rf_p rf_n board_source amplitude=0.575 freq=2.44e9 rise=5n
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
