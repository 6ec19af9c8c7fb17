crest-stack function bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1

* sweep the three input levels at code 0
dc vin 1.0 2.3 0.65
let error = abs(v(out) - v(vs)) * 1000
let worst = vecmax(error)
print v(out) - v(vs)
echo "error_mv = $&worst"
.endc
.end
