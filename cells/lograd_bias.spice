* Lograd replica bias

.subckt lograd_bias en rep_g rep_d vbias vdd vss

* enable inverter, minimum size because it drives only the gates of the switches below
XMeninp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMeninn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference core, 4 um fingers like the replica, each device above 30 um2 for matching
XMref1 ref_a ref_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=50 ad=58 as=58 pd=429 ps=429
XMref2 pg ref_a ref_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=100 ad=116 as=116 pd=858 ps=858
* triode degeneration in place of a resistor, its gate on en so it opens when disabled
XMref3 ref_s en vss vss sky130_fd_pr__nfet_01v8 l=4 w=400 nf=4 ad=116 as=116 pd=802.3 ps=802.3

* reference mirror, 200 um2 a side for headroom at the low supply
XMpm1 ref_a pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=200 nf=20 ad=58 as=58 pd=412 ps=412
XMpm2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=200 nf=20 ad=58 as=58 pd=412 ps=412

* replica feed, 2.4 times a reference branch so the replica gets about 1.4 mA at tt
XMpout rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=480 nf=48 ad=139.2 as=139.2 pd=987.8 ps=987.8

* start-up, pulls the mirror gate while the reference is dead. The pull-up is weak (l=10),
* so the 4 um detector overcomes it once ref_a rises.
XMsup xs enb vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsdet xs ref_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsoff xs enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMskick pg xs vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain target, 0.6 of vdd from matched poly resistors, about 100 kohm in all to keep its
* current near 18 uA; only the ratio matters
XMdiv vdiv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdiv1 vdiv vref vss sky130_fd_pr__res_high_po w=0.35 l=40
XRdiv2a vref vdiv2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRdiv2b vdiv2 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* amplifier, NMOS pair because the pfet threshold leaves no room at 0.6 vdd. The tail mirrors
* ref_a at 12/200 of a branch, about 35 uA; l=0.5 pairs and l=1 loads for gain and matching.
XMtail tail ref_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=3.48 as=3.48 pd=26 ps=26
XMinp ota_d rep_d tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=42 ps=42
XMinn rep_g vref tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=42 ps=42
XMldd ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XMldo rep_g ota_d vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=2.32 as=2.32 pd=17 ps=17

* Miller capacitor around the replica, 1.8 pF, compensates the loop (64 degrees at tt in the
* loop bench)
XCcomp rep_g rep_d sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output filter, about 1 kohm and 3.2 pF (50 MHz), keeps RF off rep_g yet lets a
* common-mode kick on the gates drain back in tens of ns
XRfilt rep_g vbias vss sky130_fd_pr__res_high_po w=0.35 l=1
XCfilt vbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* disable pull-downs, 2 um, enough to hold the nodes against leakage with en low
XMoffg rep_g enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffb vbias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffr ref_a enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lograd_bias
