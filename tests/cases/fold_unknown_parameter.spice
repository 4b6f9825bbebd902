* one finger with a stress parameter that a folded device would lose
.subckt pair g d s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.86 pd=4.43 as=0.66 ps=4.33 w=4 l=0.15 sa=0.29
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.86 pd=4.43 as=0.66 ps=4.33 w=4 l=0.15
.ends pair
