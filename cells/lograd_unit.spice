* Lograd power unit

.subckt lograd_unit gp gn dp dn cas vss

* common source, 48 um in 4 um fingers: fourteen units draw 5.5 mA at tt at 34 mV overdrive,
* near the 6 mA that keeps gain expansion in budget. Drain on the inner strips.
XMcsp midp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMcsn midn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* cascode, 80 um in 10 um fingers, sized at ss_cold: a 1.62 V gate still passes 3.6 mA at a
* 0.5 V drain, above the 2.9 mA share of a 20 mA peak. Each 10 um more costs about 0.35 GHz
* of the common-source drain pole. Source on the inner strips.
XMcap dp cas midp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=80 nf=8 ad=22.5 as=18 pd=104.5 ps=83.6
XMcan dn cas midn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=80 nf=8 ad=22.5 as=18 pd=104.5 ps=83.6

.ends lograd_unit
