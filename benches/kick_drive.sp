Lograd common-mode kick under drive near P1dB, every active code
.include ../cells/lograd_pa.spice
.include board.spice
.csparam supply={vdd}

* one code a run, so that the codes run side by side
.param code=7
.csparam code_value={code}

* two equal amplifiers on equal boards and drive, only the first one kicked, so that the
* difference of their drains is the kick's response on the same time steps
.param drive_dbm=-5
.param amplitude={0.01*pow(10, (drive_dbm + 30)/20)}
Xsupply vdd vss board_supply
Xsource rf_p rf_n board_source amplitude={amplitude} freq=2.44e9 rise=5n
Xantenna ant ant_rtn board_antenna
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa
Xsupply_ref vdd_ref vss_ref board_supply
Xsource_ref rf_p_ref rf_n_ref board_source amplitude={amplitude} freq=2.44e9 rise=5n
Xantenna_ref ant_ref ant_rtn_ref board_antenna
Xpa_ref rf_p_ref rf_n_ref ant_ref ant_rtn_ref code0 code1 code2 vdd_ref vss_ref lograd_pa

* code pins, shared by both amplifiers
Vcode0 drive0 0 dc 0
Vcode1 drive1 0 dc 0
Vcode2 drive2 0 dc 0
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k

* in-phase 20 ps current pulse into both gates and the die's ground, once the drive has settled
Ikick_p 0 xpa.gp pulse(0 5m 16n 5p 5p 15p 1)
Ikick_n 0 xpa.gn pulse(0 5m 16n 5p 5p 15p 1)
Ikick_s 0 vss pulse(0 5m 16n 5p 5p 15p 1)

.control
set num_threads=1
save v(xpa.dp) v(xpa.dn) v(xpa_ref.dp) v(xpa_ref.dn)
let bit2 = code_value ge 4
let bit1 = (code_value - 4 * bit2) ge 2
let bit0 = code_value - 4 * bit2 - 2 * bit1
let level0 = bit0 * supply
let level1 = bit1 * supply
let level2 = bit2 * supply
alter vcode0 dc = $&level0
alter vcode1 dc = $&level1
alter vcode2 dc = $&level2
tran 12p 176n 0 12p
let response = (v(xpa.dp) + v(xpa.dn) - v(xpa_ref.dp) - v(xpa_ref.dn)) / 2
set code_text = "$&code_value"
wrdata kick_drive_$code_text response
.endc
.end
