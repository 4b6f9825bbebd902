* Lograd input match
.include ../models/coil.spice

.subckt lograd_match_in rf_p rf_n gp gn vbias vss

* series capacitors, 0.6 pF, step the 25 ohm halves up to the gate tank
XCp rf_p ip sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCn rf_n in sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* gate stability resistors, 6 ohm
XRp ip gp sky130_fd_pr__res_generic_po w=4 l=0.5
XRn in gn sky130_fd_pr__res_generic_po w=4 l=0.5

* shunt coil across the gates, 2 x 3.4 nH, tunes the 64 um units' gates, Miller and wire
XLp gp ctap coil l=3.4n
XLn gn ctap coil l=3.4n

* gate bias into the centre tap, about 500 ohm, so the gates' common mode recovers from a kick
* within tens of ns through the bias filter while the trap below takes the RF common mode
XRb vbias ctap vss sky130_fd_pr__res_high_po w=1 l=1.25

* common-mode trap at the centre tap. 0.61 pF resonates with the coils' 1.7 nH of common-mode
* inductance near 4.9 GHz and shorts the gates' common mode to vss from 4 to 6 GHz, where the
* vss bond wire would otherwise close a common-mode loop. No differential current reaches it.
XCt ctap trap sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* 6 ohm and the coils' own 3 ohm set the trap's Q near 6, wide enough for 4 to 6 GHz
XRt trap vss sky130_fd_pr__res_generic_po w=4 l=0.5

.ends lograd_match_in
