crest-stack supply current bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
save out vs vsup#branch vlog#branch
set failed = 0

* check that out tracks a 0.2 V move of the input, which a parked output at vmid does not
dc vin 1.55 1.75 0.1
let swing = v(out)[2] - v(out)[0]
if abs(swing / 0.2 - 1) > 0.01
  echo "check: out moved $&swing V for 0.2 V of input"
  set failed = 1
end

* run 20 us from the operating point and average over the last 1 us
tran 10n 20u 0 10n
meas tran supply avg i(vsup) from=19u to=20u > /dev/null
meas tran logic avg i(vlog) from=19u to=20u > /dev/null
meas tran follow avg v(out) from=19u to=20u > /dev/null
meas tran source avg v(vs) from=19u to=20u > /dev/null

* check that out still sits on the input
let error = abs(follow - source)
if error > 0.05
  echo "check: output off the input by more than 50 mV"
  set failed = 1
end

* turn the source currents into currents drawn by the macro
let idd = -supply * 1e6
let ivlogic = -logic * 1e6
if $failed = 0
  echo "idd_ua = $&idd"
  echo "ivlogic_ua = $&ivlogic"
else
  echo "idd_ua = failed"
  echo "ivlogic_ua = failed"
end
.endc
.end
