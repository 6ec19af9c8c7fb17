* cell, extracted by Magic
.subckt cell src bulk mid hi
X0 mid 0 src bulk sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.58 ps=3.16 w=1 l=0.15
X1 mid 0 hi mid sky130_fd_pr__pfet_01v8 ad=0.58 pd=3.16 as=0.29 ps=1.58 w=1 l=0.15
Cw0 hi mid 1.103e-17
Cw1 mid src 3.462e-17
Cw2 metal_1 src 2.1e-17
Rw0 hi hi_tap 0.72
Rfloat0 metal_1 0 1e15
.ends cell
