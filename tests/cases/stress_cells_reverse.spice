* nested cells for the stress testbench, devices in reverse order

.subckt cell src bulk mid hi
XM2 MID 0 HI MID sky130_fd_pr__pfet_01v8 W=1 L=0.15 $ gate grounded
xs1 src bulk mid half
.ends cell

.subckt half src bulk drain
xm1 drain 0 n bulk sky130_fd_pr__nfet_01v8 w=1 l=0.15
* copy of src on an inner node, xdut.xs1.n in the raw file
en n 0 src 0 1
.ends
