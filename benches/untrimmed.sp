crest-stack untrimmed offset bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
save out in

* offset at the harness code and input, from the operating point
op
let offset = (v(out) - v(in)) * 1000
echo "offset_mv = $&offset"
.endc
.end
