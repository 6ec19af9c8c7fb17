crest-stack untrimmed offset bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
set failed = 0

* offset at the harness code and input, from the operating point
op
let offset = (v(out) - v(in)) * 1000
set reading = "$&offset"
if abs(offset) > 50
  echo "check: out sits $&offset mV off in"
  set failed = 1
end

* check that out follows in at the same point, which a parked or unsettled output does not
tf v(out) vin
let follow = transfer_function
if abs(follow - 1) > 0.01
  echo "check: out moves $&follow V per V of input"
  set failed = 1
end

if $failed = 0
  echo "offset_mv = $reading"
else
  echo "offset_mv = failed"
end
.endc
.end
