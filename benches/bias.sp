* Lograd replica overdrive
.include ../cells/lograd_core.spice
.include ../cells/lograd_bias.spice
.include ../cells/lograd_match_in.spice
.include board.spice

* supply and enable
Xsupply vdd vss board_supply
Ven en_drive 0 pwl(0 0 100n 0 101n {vdd})
Ren en_drive en 1k

* bias and core, drains at vdd, cascode gates at vcas, the bias fed through a meter
Vmeter vdd vdd_bias 0
Xbias en rep_g rep_d vbias vcas rep_cas vdd_bias vss lograd_bias
Xcore gp gn vdd vdd vcas vcas vcas rep_g rep_d rep_cas vss lograd_core

* input match with the source halves at rest, so vbias carries its real load
Xmatch rf_p rf_n gp gn vbias vss lograd_match_in
Rsource_p rf_p 0 25
Rsource_n rf_n 0 25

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
save v(gp) v(rep_d) v(vss) v(vcas) v(rep_cas) v(xcore.rep_mid) v(xcore.x1a.midp) i(vmeter) @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
tran 10n 15u
let last = length(time) - 1
let vth = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
let vov_mv = 1000*(v(gp)[last] - vth[last])
echo "vov_mv = $&vov_mv"

* current of the bias block with its replica, and the replica's drain
let ibias_ma = 1000*i(vmeter)[last]
let rep_d_v = v(rep_d)[last] - v(vss)[last]
echo "ibias_ma = $&ibias_ma"
echo "rep_d_v = $&rep_d_v"

* cascode levels, and the replica's midp against a unit's
let vcas_v = v(vcas)[last] - v(vss)[last]
let rep_cas_v = v(rep_cas)[last] - v(vss)[last]
let rep_mid_v = v(xcore.rep_mid)[last] - v(vss)[last]
let unit_mid_v = v(xcore.x1a.midp)[last] - v(vss)[last]
echo "vcas_v = $&vcas_v"
echo "rep_cas_v = $&rep_cas_v"
echo "rep_mid_v = $&rep_mid_v"
echo "unit_mid_v = $&unit_mid_v"
.endc
.end
