* Lograd segment switch

.subckt lograd_switch code0 code1 code2 cas1 cas2 cas4 en vcas vdd vss

* buffer code0 onto the one-unit cascode gates
* small first stage for the 1 kohm pin source. The 2 um driver charges its line from the
* bias block's vcas reservoir in under 100 ns. vcas then dips by up to 0.5 V and every line
* settles within 5 mV in 2.1 us, at the generator's 40 uA.
XMi0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd1p cas1 code0_b vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n cas1 code0_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer code1 onto the two-unit cascode gates
XMi1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd2p cas2 code1_b vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2n cas2 code1_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer code2 onto the four-unit cascode gates
XMi2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd4p cas4 code2_b vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4n cas4 code2_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass the cascode gate lines, about 11 times the units' peak gate capacitance
* (0.18 pF a unit): 32, 16 and 8 ohm at 2.44 GHz, far below the drivers' kilohms
XCb1 cas1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCb2 cas2 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCb4a cas4 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCb4b cas4 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* detect code 000
XMz0p nor_1 code0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMz1p nor_2 code1 nor_1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMz2p zero code2 nor_2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMz0n zero code0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMz1n zero code1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMz2n zero code2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold en through a pass of 000: any nonzero code charges the hold node at once, and 000 drains
* it through 200 um of high poly (about 170 kohm) into 4 pF, so en falls 1.0 us after 000 at tt
* (1.3 us at ss_cold, 1.0 us at ff_cold)
XMhp hold zero vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhn hold zero drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRh drain vss vss sky130_fd_pr__res_high_po w=0.35 l=200
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* square up the slow fall with a Schmitt trigger, narrow feedback devices for a low falling threshold
XMs1p schmitt_p hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2p hold_b hold schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3p schmitt_p hold_b vss vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1n schmitt_n hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n hold_b hold schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3n schmitt_n hold_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive en
XMep en hold_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMen en hold_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lograd_switch
