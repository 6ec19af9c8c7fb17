crest-stack step response bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
save out vs

* step the source 1.0 to 1.5 V at 2 us and back at 6 us, 1 ns edges
* The operating point takes the dc value of vin, not the pulse, so set both.
alter @vin[dc] = 1.0
alter @vin[pulse] = [ 1.0 1.5 2u 1n 1n 3.999u 20u ]
tran 1n 10u 0 1n
set failed = 0

* take each final value over the last 10 ns before the next edge
meas tran high avg v(out) from=5.99u to=6u > /dev/null
meas tran low avg v(out) from=9.99u to=10u > /dev/null

* check that out has stopped moving before each final value
meas tran high_early avg v(out) from=5.49u to=5.5u > /dev/null
meas tran low_early avg v(out) from=9.49u to=9.5u > /dev/null
let drift_high = abs(high - high_early)
let drift_low = abs(low - low_early)
if drift_high > 100u
  echo "check: out still moving before the falling edge"
  set failed = 1
end
if drift_low > 100u
  echo "check: out still moving at the end of the run"
  set failed = 1
end

* time the settling to 1 mV from the start of each edge
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)
meas tran rise_settled when rise_error=1m fall=last from=2u to=6u > /dev/null
meas tran fall_settled when fall_error=1m fall=last from=6u to=10u > /dev/null
let settle_rise = (rise_settled - 2u) * 1e9
let settle_fall = (fall_settled - 6u) * 1e9
echo "check: settling $&settle_rise ns rising, $&settle_fall ns falling"
let settle = settle_rise
if settle_fall > settle
  let settle = settle_fall
end

* measure the slew between 20 % and 80 % of each step of out
let step = high - low
let mark_low = low + 0.2 * step
let mark_high = low + 0.8 * step
meas tran rise_start when v(out)=mark_low rise=1 from=2u to=6u > /dev/null
meas tran rise_end when v(out)=mark_high rise=1 from=2u to=6u > /dev/null
meas tran fall_start when v(out)=mark_high fall=1 from=6u to=10u > /dev/null
meas tran fall_end when v(out)=mark_low fall=1 from=6u to=10u > /dev/null
let slew_rise = 0.6 * step / (rise_end - rise_start) / 1e6
let slew_fall = 0.6 * step / (fall_end - fall_start) / 1e6

* check that the step of out is about the 0.5 V of the input
if abs(step - 0.5) > 0.01
  echo "check: out stepped by $&step V"
  set failed = 1
end

if $failed = 0
  echo "settle_ns = $&settle"
  echo "slew_rise_vus = $&slew_rise"
  echo "slew_fall_vus = $&slew_fall"
else
  echo "settle_ns = failed"
  echo "slew_rise_vus = failed"
  echo "slew_fall_vus = failed"
end
.endc
.end
