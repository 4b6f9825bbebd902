Lograd three-port S-parameters at every code
.include ../cells/lograd_pa.spice
.include board.spice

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

* 20 MHz steps, so that 2.44 GHz is a point of the sweep and not read between 2.40 and 2.45 GHz
* code 000
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
sp lin 276 0.5e9 6e9
wrdata sparam_000.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 001
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 1
reset
sp lin 276 0.5e9 6e9
wrdata sparam_001.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 010
alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 0
reset
sp lin 276 0.5e9 6e9
wrdata sparam_010.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 011
alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 1
reset
sp lin 276 0.5e9 6e9
wrdata sparam_011.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 100
alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 0
reset
sp lin 276 0.5e9 6e9
wrdata sparam_100.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 101
alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 1
reset
sp lin 276 0.5e9 6e9
wrdata sparam_101.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 110
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 0
reset
sp lin 276 0.5e9 6e9
wrdata sparam_110.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* code 111
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
sp lin 276 0.5e9 6e9
wrdata sparam_111.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

.endc
.end
