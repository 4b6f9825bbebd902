* Lograd output match
.include ../models/coil.spice

.subckt lograd_match_out dp dn ant ant_rtn vdd vss

* drain chokes, 7.0 nH, tune 0.39 pF of drain capacitance and the damper's 0.155 pF a side
XLcp dp sup coil l=7.0n
XLcn dn sup coil l=7.0n

* common-mode damper at the drains. The midpoint is a virtual ground for the differential
* mode, which sees only the capacitors, and the drains' common mode, which the balun passes
* above the carrier, returns on the die through 150 ohm instead of through the board.
* 0.155 pF a side, larger values cost choke loss (about 0.1 dB of output loss per 0.1 pF)
XCmp dp dmid sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCmn dn dmid sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* 150 ohm, about twice the pair's common-mode reactance at 6 GHz, damps rather than shorts
XRm dmid vss sky130_fd_pr__res_generic_po w=2 l=6

* supply feed of the chokes' shared node
XLf vdd sup coil l=1.5n

* common-mode stability resistor, 12 ohm, with its 40 pF decoupling
XRs sup sdec sky130_fd_pr__res_generic_po w=4 l=1
XCs1 sdec vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XCs2 sdec vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* DC blocks, 10 pF
XCbp dp ba sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCbn dn bb sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* lattice balun, 470 ohm differential to 50 ohm, ground side on the antenna return.
* The load was raised from 270 ohm with the cascode level in place, for gain at ss_hot.
XLa ba bj coil l=10.834n
XCb bb bj sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88
XCa ba ant_rtn sky130_fd_pr__cap_mim_m3_1 w=13.68 l=13.68
XLb bb ant_rtn coil l=11.155n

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
