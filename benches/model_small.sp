Lograd model bench, small-signal S-parameters of every active code
* The model bench puts the kit, the cells, lograd_pa and the board in front of this deck.

.param b0=1 b1=1 b2=1

Xsupply vdd vss board_supply
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

* code pins, static
Vcode0 code0_src 0 {b0*vdd}
Vcode1 code1_src 0 {b1*vdd}
Vcode2 code2_src 0 {b2*vdd}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k

* input ports, 25 ohm halves to board ground
Vport1 rf_p 0 dc 0 ac 1 portnum 1 z0 25
Vport2 rf_n 0 dc 0 ac 1 portnum 2 z0 25

* output port in place of the antenna, behind its two bond wires
Xant_wire ant ant_pin bondwire l=1n
Xrtn_wire ant_rtn rtn_pin bondwire l=1n
Vport3 ant_pin rtn_pin dc 0 ac 1 portnum 3 z0 50
Rboard rtn_pin 0 0.01

.control
set num_threads=1
@CODES@
.endc
.end
