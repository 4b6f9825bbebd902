Lograd compression, code 111, stepped drive at 2.44 GHz
.include ../cells/lograd_pa.spice
.include board.spice

* drive schedule: -35 to -22 dBm in coarse steps, then 0.25 dB steps from -20 to +1 dBm
* every step holds 12 cycles, the first level 4 steps so the match settles
.param freq=2.44e9
.param dwell={12/freq}
.param settle_steps=3
Bstep step 0 v = floor(time/{dwell}) - {settle_steps}
Blevel level 0 v = v(step) < 0.5 ? -35 : v(step) < 1.5 ? -30 : v(step) < 2.5 ? -25 : v(step) < 3.5 ? -22 : -20 + 0.25*(v(step) - 4)
Benv env 0 v = 0.01*pow(10, (v(level) + 30)/20)

* board around the amplifier
Xsupply vdd vss board_supply
Xsource rf_p rf_n env board_source_envelope freq={freq}
Xantenna ant ant_rtn board_antenna
Xcode0 code0 board_code level={vdd}
Xcode1 code1 board_code level={vdd}
Xcode2 code2 board_code level={vdd}
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

.control
set num_threads=1
save v(xantenna.rad) v(xantenna.board_rtn) v(xsource.src_p) v(xsource.src_n) v(xsupply.vdd_board) i(v.xsupply.vsupply) v(xpa.vbias)
tran 5p 452.5n 0 5p
let vout = v(xantenna.rad) - v(xantenna.board_rtn)
let vsource = v(xsource.src_p) - v(xsource.src_n)
let isupply = -i(v.xsupply.vsupply)
let vsupply = v(xsupply.vdd_board)
let vbias = v(xpa.vbias)
wrdata compression.dat vout vsource isupply vsupply vbias
.endc
.end
