* stress measurement testbench, two MOSFETs in nested subcircuits
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice

xdut vsrc vneg vmid vhi cell

* vgs of xdut.xs1.xm1 peaks at 1.7 V at 2 us, vgs of xdut.xm2 at 1.2 V at 3 us
vsrc vsrc 0 pwl(0 0 2u 1.7 3u 0.5 4u 0.5)
vneg vneg 0 -0.5
vmid vmid 0 0.8
vhi vhi 0 pwl(0 0 2u 0 3u 1.2 4u 1.0)

.control
set num_threads=1
tran 10n 4u
write stress_tran.raw
set filetype=ascii
write stress_tran_ascii.raw
set filetype=binary
* leaves out vmid, which both MOSFETs use
write partial_tran.raw time v(vsrc) v(vneg) v(vhi) v(xdut.xs1.n)
.endc
.end
