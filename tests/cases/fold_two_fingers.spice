* two fingers of one device, the second written source first, and one wire capacitance
.subckt pair g d s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.86 pd=4.43 as=0.66 ps=4.33 w=4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.86 ps=4.43 w=4 l=0.15
C0 d g 1.5e-16
.ends pair
