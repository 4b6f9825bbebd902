* coil
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159*2.44e9*l/10}
.ends
