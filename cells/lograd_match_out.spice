* Lograd output match
.include ../models/coil.spice

.subckt lograd_match_out dp dn ant ant_rtn vdd vss

* drain chokes, 6.5 nH, tune the drain capacitance of the 100 um cascodes and the damper's 0.155 pF
* a side; 6.5 nH holds the output loss under 1.6 dB at every corner with the 300 ohm load
XLcp dp sup coil l=6.5n
XLcn dn sup coil l=6.5n

* common-mode damper at the drains. The midpoint is a virtual ground for the differential
* mode, which sees only the capacitors, and the drains' common mode, which the balun passes
* above the carrier, returns on the die through 150 ohm instead of through the board.
* 0.155 pF a side, larger values cost choke loss (about 0.1 dB of output loss per 0.1 pF)
XCmp dp dmid sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCmn dn dmid sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* 150 ohm, about twice the pair's common-mode reactance at 6 GHz, damps rather than shorts
XRm dmid vss sky130_fd_pr__res_generic_po w=2 l=6
* 3.43 nH across it resonates with the two capacitors at 4.88 GHz, so the drains' second
* harmonic, which is common mode, sees a short, and the common-mode mu near 4.5 GHz rises
XLm dmid vss coil l=3.43n

* supply feed of the chokes' shared node
XLf vdd sup coil l=1.5n

* common-mode stability resistor, 12 ohm, with its 40 pF decoupling
XRs sup sdec sky130_fd_pr__res_generic_po w=4 l=1
XCs1 sdec vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCs2 sdec vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* DC blocks, 10 pF
XCbp dp ba sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCbn dn bb sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* lattice balun, 300 ohm differential to 50 ohm, ground side on the antenna return. A higher
* load buys gain at ss_hot but the chokes' loss grows with it (1.6 dB at 330 ohm, ff_cold).
XLa ba bj coil l=8.658n
XCb bb bj sky130_fd_pr__cap_mim_m3_1 w=15.53 l=15.53
XCa ba ant_rtn sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XLb bb ant_rtn coil l=8.914n

* series capacitor, 2.27 pF, cancels the two antenna bond wires
XCo bj ant sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53

* bleeds, about 20 kohm each, give the antenna pad and the balun's floating arm a DC path
XRbleed ant ant_rtn vss sky130_fd_pr__res_high_po w=1 l=50
XRbleed_balun bj ant_rtn vss sky130_fd_pr__res_high_po w=1 l=50

* supply decoupling, 10 x 20 pF
XCd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCd10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

.ends lograd_match_out
