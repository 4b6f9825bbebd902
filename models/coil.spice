* Lograd coil model

* lumped coil with Q = 10 at 2.44 GHz, its series resistance fixed at that frequency
* (q is raised only by the loss bench, for its ideal-coil run)
.subckt coil a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/q}
.ends coil
