* Lograd mirror-gate follower loop gain
.include ../cells/lograd_core.spice
.include ../cells/lograd_bias.spice
.include ../cells/lograd_match_in.spice
.include board.spice

* supply straight from the source, because the injected signal swings the units' current
* through the bond wires' resistance, which would close a second loop around the break
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias and core, follower loop opened at the follower's gate, the other loops closed
Xbias en rep_g rep_d vbias vcas rep_cas rep_d sum_x sum_x knee_t fol_in cas_b cas_b vdd vss lograd_bias_open
Xcore gp gn vdd vdd vcas vcas vcas rep_g rep_d rep_cas vss lograd_core

* input match with the source halves at rest, so vbias carries its real load
Xmatch rf_p rf_n gp gn vbias vss lograd_match_in
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25

* break between the gate (forward side) and the knee's drain (return side), closed at DC
Vinject fol_in knee_t dc 0 ac 1
Iinject 0 knee_t dc 0 ac 0

.control
set num_threads=1
save v(fol_in) v(knee_t) i(vinject)

* run the voltage injection, then the current injection
ac dec 40 10 10g
let v_forward = v(fol_in)
let v_return = v(knee_t)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 10g

* combine the two runs by Middlebrook's general formula
let voltage_ratio = -ac1.v_return/ac1.v_forward
let i_forward = -i(vinject)
let current_ratio = (1 - i_forward)/i_forward
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)

* measure the crossing, and print nothing if the gain never reaches 0 dB
meas ac loop_gain_db find gain_db at=100
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
let phase_wrapped = phase_unity - 360*ceil(phase_unity/360)
let phase_margin_deg = 180 + phase_wrapped
echo "loop_gain_db = $&loop_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
