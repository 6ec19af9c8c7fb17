crest-stack enabled stress bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam rail = {vlogic}

.control
set num_threads=1

* code -32, then +31 from 10 us; input 1.0 to 2.3 V and back with 1 ns edges in each half
alter @vin[pwl] = [ 0 1.0 2u 1.0 2.001u 2.3 6u 2.3 6.001u 1.0 12u 1.0 12.001u 2.3 16u 2.3 16.001u 1.0 ]
alter @vt5[pwl] = [ 0 $&rail 10u $&rail 10.001u 0 ]
alter @vt4[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt3[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt2[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt1[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt0[pwl] = [ 0 0 10u 0 10.001u $&rail ]
tran 5n 20u 0 20n
write stress_steps.raw
.endc
.end
