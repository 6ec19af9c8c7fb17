crest-stack open-loop gain bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in inn out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest_loop

* break the loop for AC only, T = -v(out)/v(inn)
vprobe inn out dc 0 ac 1

.control
set num_threads=1
save out inn vs
set failed = 0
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

  * measure the loop gain at 0.1 mHz
  * The dominant pole sits below 1 Hz, so a reading at 1 Hz would come out several dB low.
  * The phase check keeps the point on the flat part of the response, of either sign.
  ac lin 1 0.1m 0.1m
  let loop = -v(out) / v(inn)
  let gain = vecmin(db(loop))
  let slope = vecmax(abs(imag(loop) / real(loop)))
  if slope > 0.0875
    echo "check: loop phase more than 5 deg off the real axis at 0.1 mHz"
    set failed = 1
  end
  * fail on a negative loop gain, because a positive feedback loop then rules the DC point
  let sign = vecmin(real(loop))
  if sign < 0
    echo "check: loop gain is negative at DC for vset $level"
    set failed = 1
  end
  set gains = ( $gains $&gain )
  echo "check: loop gain at vset $level is $&gain dB"
end

* keep the lowest of the three
let low = $gains[1]
let high = $gains[3]
let worst = low
foreach gain $gains
  if $gain < worst
    let worst = $gain
  end
end
if $failed = 0
  echo "aol_db = $&worst"
  echo "aol_1v0_db = $&low"
  echo "aol_2v3_db = $&high"
else
  echo "aol_db = failed"
  echo "aol_1v0_db = failed"
  echo "aol_2v3_db = failed"
end
.endc
.end
