* nested cells for the stress testbench

.subckt half src bulk drain
* copy of src on an inner node, xdut.xs1.n in the raw file
en n 0 src 0 1
xm1 drain gnd n bulk
+ sky130_fd_pr__nfet_01v8 w=1 l=0.15   ; gate grounded
.ends

.subckt cell src bulk mid hi
xs1 src bulk mid half
XM2 MID GND HI MID sky130_fd_pr__pfet_01v8 W = 1 L = 0.15
.ends cell
