* crest-stack breakdown bench

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $BREAKDOWN_STAGE2
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice

* supplies, 10 uA reference, input through 1 kOhm, code 0, 10 pF load
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in inn out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest_loop

* close the loop at DC and break it for AC only, as the gain bench does
vprobe inn out dc 0 ac 1

.control
set num_threads=1
set numdgt=12
save out inn in vs vsup#branch

if $?run
  set heading = "$run"
else
  set heading = "unnamed"
end
echo "breakdown: $heading at $temp C"

foreach level 1.0 1.65 2.3
  alterparam vset = $level
  reset

  * Clear the plots first, so that a failed operating point leaves no figures behind.
  destroy all
  echo "breakdown: level $level"

  * read the closed-loop operating point
  op
  let vs_dc = v(vs)
  let in_dc = v(in)
  let out_dc = v(out)
  let supply_dc = i(vsup)
  print vs_dc in_dc out_dc supply_dc

  * read the loop at 0.1 mHz, on the flat part of the response
  destroy all
  ac lin 1 0.1m 0.1m
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let inn_re = real(v(inn))
  let inn_im = imag(v(inn))
  print out_re out_im inn_re inn_im
end

echo "breakdown bench done"
.endc
.end
