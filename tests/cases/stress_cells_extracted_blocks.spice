* two blocks, each extracted by Magic, wired by a schematic top cell
.subckt blocka src bulk mid
X0 mid 0 src bulk sky130_fd_pr__nfet_01v8 ad=0.29 pd=1.58 as=0.58 ps=3.16 w=1 l=0.15
Cw0 mid src 3.462e-17
.ends blocka

.subckt blockb mid hi
X0 mid 0 hi mid sky130_fd_pr__pfet_01v8 ad=0.58 pd=3.16 as=0.29 ps=1.58 w=1 l=0.15
Cw0 hi mid 1.103e-17
Rfloat0 metal_1 0 1e15
.ends blockb

.subckt cell src bulk mid hi
xa src bulk mid blocka
xb mid hi blockb
.ends cell
