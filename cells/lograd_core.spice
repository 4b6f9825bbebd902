* Lograd segmented core
.include lograd_unit.spice

.subckt lograd_core gp gn dp dn cas1 cas2 cas4 rep_g rep_d rep_cas vss

* segment of one unit
X1a gp gn dp dn cas1 vss lograd_unit

* segment of two units
X2a gp gn dp dn cas2 vss lograd_unit
X2b gp gn dp dn cas2 vss lograd_unit

* segment of four units
X4a gp gn dp dn cas4 vss lograd_unit
X4b gp gn dp dn cas4 vss lograd_unit
X4c gp gn dp dn cas4 vss lograd_unit
X4d gp gn dp dn cas4 vss lograd_unit

* replica, 168 um x 0.15 um (25 um2) in the units' 4 um fingers, run at the units' current density
XMrep rep_mid rep_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=168 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8

* replica cascode at the units' width ratio (280/168 against 80/48) in their 10 um fingers,
* so its source sits at the units' common-source drain voltage. Its gate has its own level,
* rep_cas, so that a code step's charge sharing on the lines stays out of the replica.
XMrepc rep_d rep_cas rep_mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=280 nf=28 ad=67.5 as=63 pd=313.5 ps=292.6


.ends lograd_core
