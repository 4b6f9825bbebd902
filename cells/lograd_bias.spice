* Lograd replica bias

.subckt lograd_bias en rep_g rep_d vbias vcas rep_cas vdd vss
Xloops en rep_g rep_d vbias vcas rep_cas rep_d sum_x sum_x knee_t knee_t cas_b cas_b vdd vss lograd_bias_open
.ends lograd_bias

* The four loops' gate nodes are ports here, so that a loop bench can open each of them at its
* gate. lograd_bias above closes them.
.subckt lograd_bias_open en rep_g rep_d vbias vcas rep_cas amp_in sum_x sum_in knee_t fol_in cas_b cas_in vdd vss

* enable inverter, minimum size because it drives only the switch gates
XMeninp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMeninn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias line for the amplifiers and the extractor, about 14 uA from a poly resistor at tt.
* It does not set the reference: the extractor below is run where its output hardly depends
* on its current (about 1.7 mV of overdrive for a resistor 14 % off), so the loop has no zero-current state.
XMbias_sw bias_top enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRbias bias_top nb vss sky130_fd_pr__res_high_po w=0.35 l=80
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb_sink pb nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* threshold extractor, long devices so that their area is cheap. XMa (l=8) is near threshold and
* XMb (l=4) well above it, and their widths set the densities found for the nine points. The pmos
* feeds are 20/8 units, three and six of them, because their mismatch reaches the overdrive.
XMpa0 va pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpa1 va pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpa2 va pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa va va vss vss sky130_fd_pr__nfet_01v8 l=8 w=195.04 nf=8 ad=56.56 as=56.56 pd=394.72 ps=394.72
XMpbb0 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpbb1 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpbb2 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpbb3 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpbb4 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpbb5 vb pb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMb vb vb vss vss sky130_fd_pr__nfet_01v8 l=4 w=9.78 nf=4 ad=2.836 as=2.836 pd=21.88 ps=21.88

* summing amplifier. The pair is 5.76:1 in weak inversion, so its built-in offset supplies the
* PTAT part of the knee gate; the wide l=2 pair and l=8 loads keep its offset, which the network
* multiplies by two, near 0.6 mV. The output stage is a wide pfet because the pfet threshold is near 1.05 V.
XMsum_p sum_a va sum_t vss sky130_fd_pr__nfet_01v8 l=2 w=345.42 nf=6 ad=100.172 as=100.172 pd=694.32 ps=694.32
XMsum_n sum_b sum_in sum_t vss sky130_fd_pr__nfet_01v8 l=2 w=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMsum_tail sum_t nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsum_ld sum_b sum_b vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMsum_lo sum_a sum_b vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMsum_out vg sum_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsum_sink vg nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller compensation, 3.2 pF with about 10 kohm in series. The mirror's l=8 loads put a pole near
* 8 MHz, so the crossing is held near 2 to 4 MHz, and the resistor, about twice 1/gm of the output
* stage, turns the Miller zero into a left-half-plane one (66 to 88 deg over corners).
XCsum vg sum_z sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRsum sum_z sum_a vss sky130_fd_pr__res_high_po w=0.35 l=10

* summing network of 100 um x 0.7 um poly units, ratios only: vg = 1 + Rf/Rb + Rf/Rg times the
* input less Rf/Rb times vb. The capacitor across Rf cancels the pole of the pair's gate at sum_x.
XRsf0 vg xrsf0 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsf1 xrsf0 xrsf1 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsf2 xrsf1 xrsf2 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsf3 xrsf2 sum_x vss sky130_fd_pr__res_high_po w=0.7 l=100
XCsf vg sum_x sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRsb0 sum_x xrsb0 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb1 xrsb0 xrsb1 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb2 xrsb1 xrsb2 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb3 xrsb2 xrsb3 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb4 xrsb3 xrsb4 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb5 xrsb4 xrsb5 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsb6 xrsb5 vb vss sky130_fd_pr__res_high_po w=0.7 l=41.84
XRsg0 sum_x xrsg0 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg1 xrsg0 xrsg1 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg2 xrsg1 xrsg2 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg3 xrsg2 xrsg3 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg4 xrsg3 xrsg4 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg5 xrsg4 xrsg5 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg6 xrsg5 xrsg6 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg7 xrsg6 xrsg7 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg8 xrsg7 xrsg8 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg9 xrsg8 xrsg9 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg10 xrsg9 xrsg10 vss sky130_fd_pr__res_high_po w=0.7 l=100
XRsg11 xrsg10 vss vss sky130_fd_pr__res_high_po w=0.7 l=64

* knee, half the replica in the replica's 4 um fingers, under a cascode copy at the replica's
* width ratio. The cascode sits on rep_cas like the replica's, so that the knee's drain follows rep_mid. Its mismatch
* enters one for one; 84 um is what the 2.2 mA budget leaves.
XMknee knee_d vg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=84 nf=21 ad=24.36 as=24.36 pd=180.18 ps=180.18
XMknee_c knee_t rep_cas knee_d vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=140.0 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12
XMpk0 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk1 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk2 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk3 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk4 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk5 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk6 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk7 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk8 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk9 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk10 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk11 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk12 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk13 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk14 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpk15 knee_t pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* mirror gate follower. The knee's drain must sit above 0.75 V, which a pmos diode cannot give at
* 1.62 V, so the mirror gate is taken from it through a follower. The follower's pole at pg lies
* near 50 MHz, so 16 pF on knee_t sets the crossing at 17 to 48 MHz, and the resistor's zero near
* 100 MHz returns the phase that the pole takes (63 to 81 deg over corners).
XMfol vdd fol_in pg vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfol_sink pg nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRdamp knee_t knee_z sky130_fd_pr__res_generic_po w=2 l=4
XCdamp knee_z vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* replica feed, twice the knee branch, so the replica gets the knee's current density. 11/1 units
* share the knee branch's gate; the capacitor lowers the replica loop's crossing (73 to 81 deg).
XMpo0 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo1 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo2 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo3 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo4 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo5 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo6 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo7 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo8 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo9 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo10 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo11 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo12 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo13 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo14 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo15 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo16 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo17 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo18 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo19 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo20 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo21 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo22 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo23 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo24 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo25 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo26 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo27 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo28 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo29 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo30 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpo31 rep_d pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XCrep rep_d vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* drain target, 0.6 of vdd from matched poly resistors at about 9 uA; only the ratio matters
XMdiv vdiv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdiv1 vdiv vref vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdiv2a vref vdiv2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRdiv2b vdiv2 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* replica amplifier, nmos pair at 0.6 vdd, tail about 28 uA from the bias line. The Miller
* capacitor around the replica compensates the loop.
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinp ota_d amp_in tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMinn rep_g vref tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMldd ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMldo rep_g ota_d vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XCcomp rep_g rep_d sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output filter, about 1 kohm and 3.2 pF
XRfilt rep_g vbias vss sky130_fd_pr__res_high_po w=0.35 l=1
XCfilt vbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* disable pull-downs and pull-ups, 2 um, enough to hold the nodes against leakage with en low
XMoffg rep_g enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffb vbias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffn nb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffv vg enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffpb pb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffs sum_a en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate level

* The enabled cascode gates sit at vcas, referred to vss: the Vgs of a cascode finger at 40 uA/um,
* above the units' peak current density (about 30 uA/um in the 100 um cascodes) so that the level
* errs high, plus the common-source Vdsat at the peak, plus 50 mV. Each level is a diode-connected g5v0d10v5 finger over a poly resistor that drops the
* Vdsat and the margin. The lines and the replica have separate stacks, so a code step's charge
* sharing on vcas never reaches rep_cas, and the unloaded rep_cas is up before the replica loop acts.
* Where the target lies above vdd (ss at 1.62 V) the level stops about 0.1 V below vdd.

* set the stacks' current from a threshold over a poly resistor, because the bias line follows
* vdd and the replica's current follows the quiescent density. The 40 um pair runs near its
* threshold, and 95 um of poly (about 30 kohm) gives about 20 uA.
XMcas_r1 cas_b cas_a vss vss sky130_fd_pr__nfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_r2 cas_pg cas_in cas_a vss sky130_fd_pr__nfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRcas_r cas_a vss vss sky130_fd_pr__res_high_po w=1 l=95
XMcas_pb cas_b cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_pd cas_pg cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 2 pF on the sense node makes it the loop's dominant pole, below the mirror's pole at cas_pg
XCcas_b cas_b vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start the threshold loop from the bias line, a trickle of about 0.5 uA
XMcas_start cas_pg nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line level. Two 40/1 lvt feeds give 40 uA, 40 uA/um in one 1 um finger, and stay
* saturated close to vdd. 14 um of poly (about 4.5 kohm) drops the Vdsat and the margin, 0.18 V.
* The 10 pF reservoir holds a code step's dip to about 0.5 V.
XMcas_pa0 vcas cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_pa1 vcas cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_da vcas vcas cas_sa vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcas_a cas_sa vss vss sky130_fd_pr__res_high_po w=1 l=14
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* replica level, a copy of the line level for the replica's and the knee's cascode gates.
* Its 0.8 pF only filters, so it rises within about 0.1 us of en.
XMcas_pr0 rep_cas cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_pr1 rep_cas cas_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcas_dr rep_cas rep_cas cas_sr vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcas_sr cas_sr vss vss sky130_fd_pr__res_high_po w=1 l=14
XCrep_cas rep_cas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* hold the replica gate low until vcas is up, so that the units never see a full vbias while
* their lines rise. The sense inverter is skewed up and lets go at 0.77 to 1.34 V over the
* corners, below the settled level (1.41 V at least), then latches. The latch cuts the sense
* pull-up, because a code step dips vcas by up to 0.56 V, which at 1.98 V and 85 C leaves the
* sense pfet strong enough to flip a ratioed latch. A 4 um pfet against a 0.42/1 nfet sets the
* high threshold, and the 8 um cut device keeps it.
XMcas_hc cas_hc cas_ok vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcas_hp cas_hold vcas cas_hc vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcas_hn cas_hold vcas vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcas_op cas_ok cas_hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas_on cas_ok cas_hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcas_latch cas_hold cas_ok vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcas_hold rep_g cas_hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset the latch through cas_ok, with en low or with vcas below an nfet threshold. en rises
* with vdd at power-up, so only the second resets it there. The 0.42/4 pfet against a 2 um nfet
* trips at 0.49 to 0.64 V, well under the lowest dip (0.86 V), and draws nothing with vcas up.
* The 1 um reset devices overpower the inverter's 1 um pfet.
XMcas_lp cas_low vcas vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcas_ln cas_low vcas vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcas_rl cas_ok cas_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas_re cas_ok enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch the levels off with en low, 2 um like the block's other pull-downs
XMoffcp cas_pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffca vcas enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffcr rep_cas enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lograd_bias_open
