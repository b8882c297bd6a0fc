* two instances of one name in one subcircuit, and the same name in another
.subckt one a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W=1
xm1 b a b b sky130_fd_pr__nfet_01v8 L=1
+ W=2
.ends
.subckt two a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
