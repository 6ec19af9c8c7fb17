crest-stack supply-ramp stress bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam top = {vdd}
.csparam rail = {vlogic}
.csparam level = {vset}
.csparam on = {enable}

.control
set num_threads=1

* supply from 0 V in 10 us; input and logic rail rise with it up to their set values. Steps of up to
* 20 ns read the same worst devices as 5 ns did, in a quarter of the time points.
let tin = 10u * level / top
let tlog = 10u * rail / top
let pin = rail * on
alter @vsup[pwl] = [ 0 0 10u $&top ]
alter @vrefsup[pwl] = [ 0 0 10u $&top ]
alter @vin[pwl] = [ 0 0 $&tin $&level ]
alter @vlog[pwl] = [ 0 0 $&tlog $&rail ]
alter @ven[pwl] = [ 0 0 $&tlog $&pin ]
tran 1n 40u 0 20n
rusage time trantime accept rejected
let final = v(out)[length(v(out)) - 1]
let vmid = v(xdut.xloop.vmid)[length(v(out)) - 1]
echo "ramp to $&top V, in $&level V, enable $&on: out ends at $&final V, vmid at $&vmid V"
write stress_ramp.raw
.endc
.end
