* Lograd board and package

* bond wire, about 1 nH for 1 mm
.subckt bondwire pad board l=1n
Lwire pad mid {l}
Rwire mid board 0.1
.ends bondwire

* supply: 1.8 V board supply with its decoupling, vdd on one wire, vss on two
.subckt board_supply vdd vss
Vsupply vdd_board 0 {vdd}
Cboard vdd_board board_esl 100n
Lesl board_esl 0 0.5n
Xvdd vdd vdd_board bondwire l=1n
Xvss vss 0 bondwire l=0.5n
.ends board_supply

* antenna: 50 ohm radiation resistance in a series resonator at 2.44 GHz (loaded Q of 2),
* reached through the ant and return bond wires
.subckt board_antenna ant ant_rtn
Xant ant pin bondwire l=1n
Lant pin res 6.523n
Cant res rad 0.6522p
Rrad rad board_rtn 50
Xrtn ant_rtn board_rtn_die bondwire l=1n
Vrtn board_rtn_die board_rtn 0
Rboard board_rtn 0 0.01
.ends board_antenna

* differential source: two 25 ohm halves in antiphase with a set envelope rise
.subckt board_source rf_p rf_n amplitude=0.1 freq=2.44e9 rise=2n
Bp src_p 0 v = {amplitude}*sin(2*pi*{freq}*time)*min(time/{rise}, 1)
Bn src_n 0 v = -{amplitude}*sin(2*pi*{freq}*time)*min(time/{rise}, 1)
Rp src_p rf_p 25
Rn src_n rf_n 25
.ends board_source

* differential source whose peak voltage a side follows the node env
.subckt board_source_envelope rf_p rf_n env freq=2.44e9
Bp src_p 0 v = v(env)*sin(2*pi*{freq}*time)
Bn src_n 0 v = -v(env)*sin(2*pi*{freq}*time)
Rp src_p rf_p 25
Rn src_n rf_n 25
.ends board_source_envelope

* static code pin: a 1 kohm driver held at its level from the operating point on
.subckt board_code pin level=0
Vcode drive 0 dc {level}
Rcode drive pin 1k
.ends board_code
