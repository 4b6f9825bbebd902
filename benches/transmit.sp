Lograd transmit, code 111, -20 dBm at 2.44 GHz
.include ../cells/lograd_pa.spice
.include board.spice

* board around the amplifier
Xsupply vdd vss board_supply
Xsource rf_p rf_n board_source amplitude=0.0316228 freq=2.44e9 rise=5n
Xantenna ant ant_rtn board_antenna
Xcode0 code0 board_code level={vdd}
Xcode1 code1 board_code level={vdd}
Xcode2 code2 board_code level={vdd}
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

.control
set num_threads=1
save v(xantenna.rad) v(xantenna.board_rtn) v(xsource.src_p) v(xsource.src_n) v(xpa.dp) v(xpa.dn) v(xpa.vbias)
tran 4p 110n 0 4p
let vout = v(xantenna.rad) - v(xantenna.board_rtn)
let vsource = v(xsource.src_p) - v(xsource.src_n)
let vdrain = v(xpa.dp) - v(xpa.dn)
let vcommon = (v(xpa.dp) + v(xpa.dn)) / 2
let vbias = v(xpa.vbias)
wrdata transmit.dat vout vsource vdrain vcommon vbias
.endc
.end
