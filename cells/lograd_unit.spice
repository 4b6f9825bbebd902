* Lograd power unit

.subckt lograd_unit gp gn dp dn cas vss

* common source, 32 um a side so seven units draw 2.9 mA a side at 34 mV overdrive (13 uA/um at tt)
XMcsp midp gp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=9.28 as=9.28 pd=8.64 ps=8.64
XMcsn midn gn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8 ad=9.28 as=9.28 pd=8.64 ps=8.64

* cascode, 120 um so a 1.62 V gate still passes 3 mA a unit at ss_cold
XMcap dp cas midp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=120 nf=12 ad=54 as=54 pd=20.8 ps=20.8
XMcan dn cas midn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=120 nf=12 ad=54 as=54 pd=20.8 ps=20.8

.ends lograd_unit
