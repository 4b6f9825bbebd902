* Lograd bias start-up and wake-up
.include ../cells/lograd_match_in.spice
.include ../cells/lograd_core.spice
.include ../cells/lograd_bias.spice
.include ../cells/lograd_switch.spice
.include ../cells/lograd_match_out.spice
.include board.spice

* supply ramped from zero in 1 us through the board's bond wires
Vsupply vdd_board 0 pwl(0 0 1u {vdd})
Cboard vdd_board board_esl 100n
Lesl board_esl 0 0.5n
Xvdd vdd vdd_board bondwire l=1n
Xvss vss 0 bondwire l=0.5n

* code 111 with the supply, 000 from 15 us to 20 us, then 111 again
.param t_sleep=15u t_wake=20u
Vcode code_drive 0 pwl(0 0 1u {vdd} {t_sleep} {vdd} {t_sleep+1n} 0 {t_wake} 0 {t_wake+1n} {vdd})
Rcode0 code_drive code0 1k
Rcode1 code_drive code1 1k
Rcode2 code_drive code2 1k

* amplifier with the inputs on 25 ohm and the antenna on the board, its blocks placed here as
* in lograd_pa so that the probe below can reach the drawn core's midp by its schematic name
Xmatch_in rf_p rf_n gp gn vbias vss lograd_match_in
Xcore gp gn dp dn cas1 cas2 cas4 rep_g rep_d rep_cas vss lograd_core
Xbias en rep_g rep_d vbias vcas rep_cas vdd vss lograd_bias
Xswitch code0 code1 code2 cas1 cas2 cas4 en vcas vdd vss lograd_switch
Xmatch_out dp dn ant ant_rtn vdd vss lograd_match_out
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25
Xantenna ant ant_rtn board_antenna

* threshold probe in a unit device's own instance (64 um in 16 fingers), because the kit's corner
* threshold terms follow an instance's total width; mult=70 only scales its mismatch, to that of ten
* times one side's gate area. Gate and drain are copied so that the probe loads nothing.
Eprobe probe_d vss xcore.x1a.midp vss 1
Eprobe_gate probe_g vss gp vss 1
XMprobe probe_d probe_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 mult=70 ad=9.28 as=10.44 pd=68.64 ps=77.22

* use Gear integration, because trapezoidal steps stalled for minutes in a mismatch sample at ff_cold
.option method=gear

.control
set num_threads=1
save v(gp) v(vss) @m.xmprobe.msky130_fd_pr__nfet_01v8[vth] v(vcas) v(rep_cas) v(rep_g) i(l.xvdd.lwire)
tran 5n 35u 0 5n
let gate = v(gp) - v(vss)
let vth = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
let level = v(vcas) - v(vss)
let replica_level = v(rep_cas) - v(vss)
let replica_gate = v(rep_g) - v(vss)
let supply_current = -i(l.xvdd.lwire)
wrdata startup.dat gate vth level replica_level replica_gate supply_current
.endc
.end
