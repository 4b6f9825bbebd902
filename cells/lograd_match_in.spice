* Lograd input match
.include ../models/coil.spice

.subckt lograd_match_in rf_p rf_n gp gn vbias vss

* series capacitors, 0.6 pF, step the 25 ohm halves up to the gate tank
XCp rf_p ip sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCn rf_n in sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* gate stability resistors, 12 ohm
XRp ip gp sky130_fd_pr__res_generic_po w=4 l=1
XRn in gn sky130_fd_pr__res_generic_po w=4 l=1

* shunt coil across the gates, 2 x 3.8 nH, tunes 0.55 pF a side (gates, Miller and wire)
XLp gp ctap coil l=3.8n
XLn gn ctap coil l=3.8n

* gate bias into the centre tap, 2 kohm keeps the bias filter off the common mode
XRb vbias ctap vss sky130_fd_pr__res_high_po w=1 l=5

.ends lograd_match_in
