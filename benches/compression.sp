Lograd compression, code 111, stepped drive at 2.44 GHz
.include ../cells/lograd_match_in.spice
.include ../cells/lograd_core.spice
.include ../cells/lograd_bias.spice
.include ../cells/lograd_switch.spice
.include ../cells/lograd_match_out.spice
.include board.spice

* drive schedule in cycles of the carrier: -35 dBm for 80 cycles while the networks settle from
* the operating point, -30, -25, -22 and -20 dBm for 24 cycles each because the gate tank needs
* about 10 cycles after a jump of several dB, then 8-cycle steps of 0.25 dB to -15 dBm and of
* 0.1 dB from -15 to +1 dBm, where P1dB lies at every corner
.param freq=2.44e9
Bcycle cycle 0 v = time*{freq}
Bfine fine 0 v = floor((v(cycle) - 176)/8) + 1
Blevel level 0 v = v(cycle) < 80 ? -35 : v(cycle) < 104 ? -30 : v(cycle) < 128 ? -25 : v(cycle) < 152 ? -22 : v(cycle) < 176 ? -20 : v(fine) < 19.5 ? -20 + 0.25*v(fine) : -15 + 0.1*(v(fine) - 20)
Benv env 0 v = 0.01*pow(10, (v(level) + 30)/20)

* board around the amplifier
Xsupply vdd vss board_supply
Xsource rf_p rf_n env board_source_envelope freq={freq}
Xantenna ant ant_rtn board_antenna
Xcode0 code0 board_code level={vdd}
Xcode1 code1 board_code level={vdd}
Xcode2 code2 board_code level={vdd}

* amplifier, its blocks placed here as in lograd_pa so that the drawn core's midp can be probed
* by its schematic name
Xmatch_in rf_p rf_n gp gn vbias vss lograd_match_in
Xcore gp gn dp dn cas1 cas2 cas4 rep_g rep_d rep_cas vss lograd_core
Xbias en rep_g rep_d vbias vcas rep_cas vdd vss lograd_bias
Xswitch code0 code1 code2 cas1 cas2 cas4 en vcas vdd vss lograd_switch
Xmatch_out dp dn ant ant_rtn vdd vss lograd_match_out

.control
set num_threads=1
save v(xantenna.rad) v(xantenna.board_rtn) v(xsource.src_p) v(xsource.src_n) v(xsupply.vdd_board) i(v.xsupply.vsupply) v(vbias) v(dp) v(dn) v(xcore.x1a.midp) v(cas4) v(vcas) v(vss)
tran 5p 662.4n 0 5p
let vout = v(xantenna.rad) - v(xantenna.board_rtn)
let vsource = v(xsource.src_p) - v(xsource.src_n)
let isupply = -i(v.xsupply.vsupply)
let vsupply = v(xsupply.vdd_board)
let vbias = v(vbias)
let drain_p = v(dp) - v(vss)
let drain_n = v(dn) - v(vss)
let midp = v(xcore.x1a.midp) - v(vss)
let cascode_gate = v(cas4) - v(vss)
let level = v(vcas) - v(vss)
wrdata compression.dat vout vsource isupply vsupply vbias drain_p drain_n midp cascode_gate level
.endc
.end
