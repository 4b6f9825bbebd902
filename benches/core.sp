* Lograd core transconductance and common-source drain pole
.include ../cells/lograd_core.spice
.include board.spice
.csparam supply={vdd}

* supply, every cascode gate on, code 111
Xsupply vdd vss board_supply
Cdecouple vdd vss 1n

* gates in antiphase for the ac run, the replica gate with them
Vgp gp vss dc 0.75 ac 0.5
Vgn gn vss dc 0.75 ac 0.5 180
Egate rep_g vss gp vss 1

* drains held at vdd, so that the drains do not swing and the cascode's own pole is seen
Vfeedp dp vss dc {vdd}
Vfeedn dn vss dc {vdd}
Rrep vdd rep_d 1k

* cascode gate lines, code 111 unless a step below changes them
Vcas1 cas1 vss dc {vdd}
Vcas2 cas2 vss dc {vdd}
Vcas4 cas4 vss dc {vdd}

Xcore gp gn dp dn cas1 cas2 cas4 rep_g rep_d cas1 vss lograd_core

* threshold probe in a unit device's own instance (64 um in 16 fingers), because the kit's corner
* threshold terms follow an instance's total width; mult=70 only scales its mismatch, to that of ten
* times one side's gate area. Gate and drain are copied so that the probe loads nothing.
Eprobe_gate probe_g vss gp vss 1
Eprobe probe_d vss xcore.x1a.midp vss 1
XMprobe probe_d probe_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 mult=70 ad=9.28 as=10.44 pd=68.64 ps=77.22

.control
set num_threads=1
save vgp#branch vfeedp#branch xcore.x1a.midp @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]

* settle the gates at 34 mV above the probe threshold
let pass = 0
while pass < 5
  op
  let vq = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth] + 0.034
  alter vgp dc = vq
  alter vgn dc = vq
  set vq_text = $&vq
  let pass = pass + 1
end

* quiescent point of one side
op
let side_ma = -1000 * i(vfeedp)
let vmid = v(xcore.x1a.midp)
echo "quiescent_gate_v = $vq_text"
echo "side_current_ma = $&side_ma"
echo "cs_drain_v = $&vmid"

* pole from the gate-to-drain response of the one-unit segment's common-source device
ac dec 100 1e7 1e12
let mid_gain = mag(v(xcore.x1a.midp))
let mid_gain_low = mid_gain[0]
meas ac pole_hz when mid_gain = mid_gain_low/sqrt(2) fall=1
let cs_pole = pole_hz / 1e9
echo "cs_pole_ghz = $&cs_pole"

* short-circuit drain current of a side, 2.44 GHz against 10 MHz
let load_current = mag(i(vfeedp))
meas ac gain_low find load_current at=1e7
meas ac gain_rf find load_current at=2.44e9
let gain_drop = 20 * log10(gain_low / gain_rf)
echo "rf_gain_drop_db = $&gain_drop"

* short-circuit drain current at 2.44 GHz of every code from 001 to 111
foreach code 1 2 3 4 5 6 7
  let bit2 = $code ge 4
  let bit1 = ($code - 4 * bit2) ge 2
  let bit0 = $code - 4 * bit2 - 2 * bit1
  let level1 = bit0 * supply
  let level2 = bit1 * supply
  let level4 = bit2 * supply
  alter vcas1 dc = $&level1
  alter vcas2 dc = $&level2
  alter vcas4 dc = $&level4
  ac lin 1 2.44e9 2.44e9
  let current_now = mag(i(vfeedp))
  if $code > 1
    let step_db = 20 * log10(current_now / $current_text)
    echo "step_db = $&step_db"
  end
  set current_text = $&current_now
end
.endc

.end
