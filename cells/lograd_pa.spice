* Lograd power amplifier
.include lograd_match_in.spice
.include lograd_core.spice
.include lograd_bias.spice
.include lograd_switch.spice
.include lograd_match_out.spice

.subckt lograd_pa rf_p rf_n ant ant_rtn code0 code1 code2 vdd vss
Xmatch_in rf_p rf_n gp gn vbias vss lograd_match_in
Xcore gp gn dp dn cas1 cas2 cas4 rep_g rep_d rep_cas vss lograd_core
Xbias en rep_g rep_d vbias vcas rep_cas vdd vss lograd_bias
Xswitch code0 code1 code2 cas1 cas2 cas4 en vcas vdd vss lograd_switch
Xmatch_out dp dn ant ant_rtn vdd vss lograd_match_out
.ends lograd_pa
