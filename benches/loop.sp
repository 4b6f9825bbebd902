* Lograd bias loop gain
.include ../cells/lograd_core.spice
.include ../cells/lograd_bias.spice
.include ../cells/lograd_match_in.spice
.include board.spice

* supply and enable, straight from the source because the open loop swings the units' current
* through the bond wires' resistance, which closes a second loop around the break
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias and core, loop opened at the replica gate
Xbias en gate_amp rep_d vbias vcas rep_cas vdd vss lograd_bias
Xcore gp gn vdd vdd vcas vcas vcas gate_rep rep_d rep_cas vss lograd_core

* input match with the source halves at rest, so vbias carries its real load
Xmatch rf_p rf_n gp gn vbias vss lograd_match_in
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25

* loop break, closed at DC and open at every analysis frequency
Lbreak gate_amp gate_rep 1e12
Cbreak inject gate_rep 1e3
Vinject inject 0 dc 0 ac 1

* copy of the replica gate so the amplifier keeps its load while the loop is open
Eload load_d vss xcore.rep_mid vss 1
XMload load_d gate_amp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=168 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8

.control
set num_threads=1
save v(gate_amp) v(gate_rep)
ac dec 20 10 10g
let loop = -v(gate_amp)/v(gate_rep)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)

* measure the crossing, and print nothing if the gain never reaches 0 dB
meas ac dc_gain_db find gain_db at=10
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg when gain_db=0 fall=1
* wrap the phase into (-360, 0] before taking the margin
let phase_wrapped = phase_unity - 360*ceil(phase_unity/360)
let phase_margin_deg = 180 + phase_wrapped
echo "loop_gain_db = $&dc_gain_db"
echo "unity_hz = $&f_unity"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
