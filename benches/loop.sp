crest-stack loop stability bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in inn out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest_loop

* break the loop for AC only, T = -v(out)/v(inn)
vprobe inn out dc 0 ac 1

.control
set num_threads=1
save out inn vs
set failed = 0
set margins = ( )
set crossings = ( )
set gains = ( )

foreach level 1.0 1.65 2.3
  alterparam vset = $level
  reset

  * check that the operating point follows the input
  op
  let error = abs(v(out) - v(vs))
  if error > 0.05
    echo "check: output off the input by more than 50 mV at vset $level"
    set failed = 1
  end

  ac dec 20 10 1g
  let loop = -v(out) / v(inn)
  let magnitude = db(loop)
  let phase = cph(loop) * 180 / pi

  * check that the phase starts between 0 and -180 deg, or the unwrap is off by a turn
  let start = phase[0]
  if start > 1
    echo "check: loop phase starts at $&start deg for vset $level"
    set failed = 1
  end
  if start < -180
    echo "check: loop phase starts at $&start deg for vset $level"
    set failed = 1
  end

  * find the last unity crossing and the phase there
  let first = magnitude[0]
  let last = magnitude[length(magnitude) - 1]
  if first > 0
    if last < 0
      let unity = -1
      meas ac unity when magnitude=0 fall=last > /dev/null
      let margin = -1000
      meas ac margin find phase when magnitude=0 fall=last > /dev/null
      if unity > 0
        let margin = margin + 180
        let unity = unity / 1e6
        set margins = ( $margins $&margin )
        set crossings = ( $crossings $&unity )
        echo "check: vset $level crosses unity at $&unity MHz with $&margin deg"
      else
        set failed = 1
      end
    else
      echo "check: no unity crossing below 1 GHz for vset $level"
      set failed = 1
    end
  else
    echo "check: loop gain below unity at 10 Hz for vset $level"
    set failed = 1
  end

  * find the gain margin at the first -180 deg crossing, if any
  let lowest = vecmin(phase)
  if lowest < -180
    let turn = -1
    meas ac turn when phase=-180 fall=1 > /dev/null
    let rest = 1000
    meas ac rest find magnitude when phase=-180 fall=1 > /dev/null
    if turn > 0
      let rest = -rest
      set gains = ( $gains $&rest )
      echo "check: vset $level has $&rest dB of gain margin"
    end
  else
    echo "check: no -180 deg crossing below 1 GHz for vset $level"
  end
end

* keep the worst of the three
let worst = 1000
foreach margin $margins
  if $margin < worst
    let worst = $margin
  end
end
let slowest = 1e9
foreach unity $crossings
  if $unity < slowest
    let slowest = $unity
  end
end
if $failed = 0
  echo "pm_deg = $&worst"
  echo "ugf_mhz = $&slowest"
else
  echo "pm_deg = failed"
  echo "ugf_mhz = failed"
end

* print the gain margin only where all three levels have one
if $failed = 0
  if $#gains = 3
    let least = 1000
    foreach rest $gains
      if $rest < least
        let least = $rest
      end
    end
    echo "gm_db = $&least"
  end
end
.endc
.end
