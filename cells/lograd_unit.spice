* Lograd power unit

.subckt lograd_unit gp gn dp dn cas vss

* common source, 64 um in 4 um fingers: at a constant overdrive ss_hot has the least current,
* and this width with the 300 ohm load gives it 11.6 dB of gain; fourteen units draw about
* 7.3 mA at tt. Drain on the inner strips.
XMcsp midp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMcsn midn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* cascode, 100 um in 10 um fingers, sized at ss_cold where vcas sits near vdd: it passes the
* peak current at a 0.5 V drain. Ten fingers match the common-source row's pitch in the drawing.
* Each 10 um more costs about 0.35 GHz of the common-source drain pole. Source on the inner strips.
XMcap dp cas midp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=27 as=22.5 pd=125.4 ps=104.5
XMcan dn cas midn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=100 nf=10 ad=27 as=22.5 pd=125.4 ps=104.5

.ends lograd_unit
