* Lograd one-unit bench

.include ../cells/lograd_unit.spice
.include board.spice

* supply and cascode gate
Xsupply vdd vss board_supply
Cdecouple vdd vss 1n

* gates, antiphase for the ac run
Vgp gp vss dc 0.75 ac 0.5
Vgn gn vss dc 0.75 ac 0.5 180

* drain feed through one side of the 280 ohm differential load
Vfeedp feedp vss dc {vdd}
Vfeedn feedn vss dc {vdd}
Rloadp feedp dp 140
Rloadn feedn dn 140

Xunit gp gn dp dn vdd vss lograd_unit

* threshold probe in the unit's own instance, because the kit's corner threshold terms follow an
* instance's total width; mult=10 only scales its mismatch. Its drain is held at the units'
* common-source drain so that its threshold carries the same drain-induced lowering.
XMprobe probe_d gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 mult=10 ad=9.28 as=10.44 pd=68.64 ps=77.22
Eprobe probe_d vss xunit.midp vss 1

.control
set num_threads=1
save vgp#branch vfeedp#branch xunit.midp @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]

* settle the gate at 34 mV above the probe threshold
let pass = 0
while pass < 5
  op
  let vq = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth] + 0.034
  alter vgp dc = vq
  alter vgn dc = vq
  set vq_text = $&vq
  let pass = pass + 1
end

* quiescent point
op
let iq_ma = -1000 * i(vfeedp)
let vmid = v(xunit.midp)
echo "quiescent_gate_v = $vq_text"
echo "quiescent_current_ma = $&iq_ma"
echo "cs_drain_v = $&vmid"

* common-source drain pole from the gate-to-drain response of the common-source device
ac dec 100 1e7 1e12
let mid_gain = mag(v(xunit.midp))
let mid_gain_low = mid_gain[0]
meas ac pole_hz when mid_gain = mid_gain_low/sqrt(2) fall=1
let cs_pole = pole_hz / 1e9
echo "cs_pole_ghz = $&cs_pole"

* transconductance gain into the load, 2.44 GHz against 10 MHz
let load_current = mag(i(vfeedp))
meas ac gain_low find load_current at=1e7
meas ac gain_rf find load_current at=2.44e9
let gain_drop = 20 * log10(gain_low / gain_rf)
echo "rf_gain_drop_db = $&gain_drop"

* knee: drain at 0.5 V, gate at peak drive
let vpeak = $vq_text + 0.45
alter vgp dc = vpeak
alter vgn dc = vpeak
alter vfeedp dc = 0.5
alter rloadp = 1m
op
let knee_ma = -1000 * i(vfeedp)
echo "knee_current_ma = $&knee_ma"
.endc

.end
