Lograd output match loss
.include ../cells/lograd_match_out.spice
.include board.spice

Xsupply vdd vss board_supply
Xmatch dp dn ant ant_rtn vdd vss lograd_match_out
Xant ant ant_rtn board_antenna

* 300 ohm differential source at the drains' DC level, so it draws no current
Vsp src_p 0 dc {vdd} ac 0.5
Vsn src_n 0 dc {vdd} ac 0.5 180
Rsp src_p dp 150
Rsn src_n dn 150

* drain capacitance of the core at code 111, quiescent
Cdp dp vss 0.488p
Cdn dn vss 0.488p

.control
set num_threads=1
save xant.rad xant.board_rtn

* Q = 10 coils
ac lin 1 2.44e9 2.44e9
let available = 1/(8*300)
let radiated = mag(v(xant.rad) - v(xant.board_rtn))^2/100
let loss_db = 10*log10(available/radiated)
print loss_db

* ideal coils
alterparam coil q=1e9
reset
ac lin 1 2.44e9 2.44e9
let available = 1/(8*300)
let radiated = mag(v(xant.rad) - v(xant.board_rtn))^2/100
let loss_ideal_db = 10*log10(available/radiated)
print loss_ideal_db
.endc
.end
