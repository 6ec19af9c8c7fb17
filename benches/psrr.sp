crest-stack supply rejection bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
save out vs
set failed = 0

* check that the operating point follows the input
op
let error = abs(v(out) - v(vs))
if error > 0.05
  echo "check: output off the input by more than 50 mV"
  set failed = 1
end

* check that the follower is closed, with unity gain at 10 Hz
alter @vin[acmag] = 1
ac lin 1 10 10
let unity = vecmax(mag(v(out)))
if abs(unity - 1) > 0.01
  echo "check: gain $&unity at 10 Hz"
  set failed = 1
end

* ripple vdd alone, with in held at vset
alter @vin[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 10 10meg
let rejection = -db(v(out))

* check that 10 Hz, 100 kHz and 1 MHz sit on the grid
let low = real(frequency[0])
let mid = real(frequency[40])
let high = real(frequency[50])
if abs(low / 10 - 1) > 1e-6
  set failed = 1
end
if abs(mid / 1e5 - 1) > 1e-6
  set failed = 1
end
if abs(high / 1e6 - 1) > 1e-6
  set failed = 1
end

let psrr_dc = rejection[0]
let psrr_100k = rejection[40]
let psrr_1m = rejection[50]
if $failed = 0
  echo "psrr_100k_db = $&psrr_100k"
  echo "psrr_dc_db = $&psrr_dc"
  echo "psrr_1m_db = $&psrr_1m"
else
  echo "check: operating point or frequency grid wrong"
  echo "psrr_100k_db = failed"
  echo "psrr_dc_db = failed"
  echo "psrr_1m_db = failed"
end
.endc
.end
