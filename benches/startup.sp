crest-stack start-up bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam top = {vdd}
.csparam rail = {vlogic}

.control
set num_threads=1
save v(out) v(vs) v(vdd) v(en)
let worst = 0

* supply ramp, 10 us from 0 V, input and logic rail rising with the supply up to their set values
foreach level 1.0 2.3
  alterparam vset = $level
  reset
  let tin = 10u * $level / top
  let tlog = 10u * rail / top
  alter @vsup[pwl] = [ 0 0 10u $&top ]
  alter @vrefsup[pwl] = [ 0 0 10u $&top ]
  alter @vin[pwl] = [ 0 0 $&tin $level ]
  alter @vlog[pwl] = [ 0 0 $&tlog $&rail ]
  alter @ven[pwl] = [ 0 0 $&tlog $&rail ]
  tran 10n 60u 0 20n
  let final = v(out)[length(v(out)) - 1]
  let error = abs(v(out) - final)
  meas tran tlast when error = 1m cross = last
  let ready = (tlast - 10u) * 1e6
  if ready < 0
    let ready = 0
  end
  let offset = abs(final - v(vs)[length(v(vs)) - 1]) * 1000
  echo "ramp to in $level V: ready $&ready us after the ramp ends, final error $&offset mV"
  if offset > 5
    let ready = 60
    echo "ramp to in $level V: out did not come within 5 mV of in"
  end
  if ready > worst
    let worst = ready
  end
  destroy all
end

* enable edge after a long disabled state: start from the disabled operating point
foreach level 1.0 2.3
  alterparam vset = $level
  reset
  alter @ven[pwl] = [ 0 0 2u 0 2.001u $&rail ]
  tran 10n 40u 0 20n
  let final = v(out)[length(v(out)) - 1]
  let error = abs(v(out) - final)
  let park = v(out)[0]
  meas tran tlast when error = 1m cross = last
  let ready = (tlast - 2u) * 1e6
  let offset = abs(final - $level) * 1000
  echo "enable at in $level V: out parked at $&park V, ready $&ready us after en rises, final error $&offset mV"
  if offset > 5
    let ready = 40
    echo "enable at in $level V: out did not come within 5 mV of in"
  end
  if ready > worst
    let worst = ready
  end
  destroy all
end

echo "ready_us = $&worst"
.endc
.end
