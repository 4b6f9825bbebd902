Lograd common-mode kick at every code, no RF
.include ../cells/lograd_pa.spice
.include board.spice
.csparam supply={vdd}

* one code a run, so that the codes run side by side
.param code=7
.csparam code_value={code}

* board around the amplifier, source halves at rest
Xsupply vdd vss board_supply
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25
Xantenna ant ant_rtn board_antenna
Vcode0 drive0 0 dc 0
Vcode1 drive1 0 dc 0
Vcode2 drive2 0 dc 0
Rcode0 drive0 code0 1k
Rcode1 drive1 code1 1k
Rcode2 drive2 code2 1k
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

* in-phase 20 ps current pulse into both gates and the die's ground
Ikick_p 0 xpa.gp pulse(0 5m 20n 5p 5p 15p 1)
Ikick_n 0 xpa.gn pulse(0 5m 20n 5p 5p 15p 1)
Ikick_s 0 vss pulse(0 5m 20n 5p 5p 15p 1)

* use Gear integration, because trapezoidal steps stalled for minutes in a mismatch sample at ff_cold
.option method=gear

.control
set num_threads=1
save v(xpa.dp) v(xpa.dn)
let bit2 = code_value ge 4
let bit1 = (code_value - 4 * bit2) ge 2
let bit0 = code_value - 4 * bit2 - 2 * bit1
let level0 = bit0 * supply
let level1 = bit1 * supply
let level2 = bit2 * supply
alter vcode0 dc = $&level0
alter vcode1 dc = $&level1
alter vcode2 dc = $&level2
tran 20p 340n 0 20p
let response = (v(xpa.dp) + v(xpa.dn)) / 2
set code_text = "$&code_value"
wrdata kick_$code_text response
.endc
.end
