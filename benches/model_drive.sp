Lograd model bench, stepped drive at 2.44 GHz
* The model bench puts the kit, the cells, lograd_pa and the board in front of this deck,
* and writes the drive's steps into the envelope source and the runs into the control block.

.param freq=2.44e9
.param b0=1 b1=1 b2=1
.param ladder_gain=1

* board around the amplifier
Xsupply vdd vss board_supply
Xsource rf_p rf_n env board_source_envelope freq={freq}
Xantenna ant ant_rtn board_antenna
Vcode0 code0_src 0 {b0*vdd}
Vcode1 code1_src 0 {b1*vdd}
Vcode2 code2_src 0 {b2*vdd}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Xpa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss lograd_pa

* peak drive a side, one level a step: the fixed steps, then those scaled to the code's compression
Vfixed fixed_env 0 pwl(@FIXED@)
Vstepped stepped_env 0 pwl(@STEPPED@)
Efixed env stepped_part fixed_env 0 1
Estepped stepped_part 0 stepped_env 0 {ladder_gain}

.control
set num_threads=1
save v(xantenna.rad) v(xantenna.board_rtn) v(xsource.src_p) v(xsource.src_n) v(xsupply.vdd_board) i(v.xsupply.vsupply) v(xpa.vbias)
@RUNS@
.endc
.end
