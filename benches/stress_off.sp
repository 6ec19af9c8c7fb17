crest-stack disabled stress bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam rail = {vlogic}

.control
set num_threads=1
set failed = 0

* Each edge is run twice. A coarse run covers the long settled stretches, and a short run of 10 ps
* steps starts from the operating point of the state before the edge, because a step that fine
* over the whole 80 us would take hours.

* coarse: disable, 60 us disabled, enable, at in 1.0 V and at 2.3 V
foreach level 1.0 2.3
  alter @vin[pwl] = [ 0 $level 1 $level ]
  alter @ven[pwl] = [ 0 $&rail 5u $&rail 5.001u 0 65u 0 65.001u $&rail ]
  alter @vlog[pwl] = [ 0 $&rail 1 $&rail ]
  tran 20n 80u 0 20n
  rusage time trantime accept rejected
  let start = abs(v(out)[0] - $level) * 1000
  let vmid = v(xdut.xloop.vmid)[0]
  echo "coarse, in $level V: out starts $&start mV off in, vmid $&vmid V enabled"
  if start > 40
    echo "check: enabled operating point off the input at in $level V"
    set failed = 1
  end
  write stress_coarse_edges_{$level}.raw
  destroy all
end

* fine: the disable edge from the enabled state, the enable edge from the disabled state. Each run
* follows the edge for 10 ns at 10 ps; later peaks are slow enough for the medium and coarse runs.
foreach level 1.0 2.3
  alter @vin[pwl] = [ 0 $level 1 $level ]
  alter @vlog[pwl] = [ 0 $&rail 1 $&rail ]
  alter @ven[pwl] = [ 0 $&rail 1n $&rail 2n 0 ]
  tran 10p 12n 0 10p
  rusage time trantime accept rejected
  write stress_fine_disable_{$level}.raw
  destroy all

  alter @ven[pwl] = [ 0 0 1n 0 2n $&rail ]
  tran 10p 12n 0 10p
  rusage time trantime accept rejected
  let park = abs(v(out)[0] - v(xdut.xloop.vmid)[0]) * 1000
  echo "fine, in $level V: out parked $&park mV off vmid before the enable edge"
  if park > 50
    echo "check: disabled operating point does not park out at vmid"
    set failed = 1
  end
  write stress_fine_enable_{$level}.raw
  destroy all

  * The bias core starts 0.2 to 1 us after the edge, and its taps race for a few ns, so the
  * first 2 us after the edge are run again at 500 ps.
  tran 500p 2u 0 500p
  rusage time trantime accept rejected
  write stress_medium_enable_{$level}.raw
  destroy all
end

* vlogic lost for 20 us and back, with en tied to the rail and vdd up, in 2.3 V
alter @vin[pwl] = [ 0 2.3 1 2.3 ]
alter @ven[pwl] = [ 0 $&rail 5u $&rail 5.05u 0 25u 0 25.05u $&rail ]
alter @vlog[pwl] = [ 0 $&rail 5u $&rail 5.05u 0 25u 0 25.05u $&rail ]
tran 20n 45u 0 20n
rusage time trantime accept rejected
write stress_coarse_vlogic.raw
destroy all

* the same two 50 ns rail edges at 10 ps with 9 ns after each, and the bias start after the rail
* returns at 500 ps
alter @ven[pwl] = [ 0 $&rail 1n $&rail 51n 0 ]
alter @vlog[pwl] = [ 0 $&rail 1n $&rail 51n 0 ]
tran 10p 60n 0 10p
rusage time trantime accept rejected
write stress_fine_vlogic_fall.raw
destroy all
alter @ven[pwl] = [ 0 0 1n 0 51n $&rail ]
alter @vlog[pwl] = [ 0 0 1n 0 51n $&rail ]
tran 10p 60n 0 10p
rusage time trantime accept rejected
write stress_fine_vlogic_rise.raw
destroy all
tran 500p 2u 0 500p
rusage time trantime accept rejected
write stress_medium_vlogic_rise.raw
destroy all

* en floating from its own operating point; the pin pull-down must read it as low
alter ren = 1e12
alter @ven[pwl] = [ 0 $&rail 1 $&rail ]
alter @vlog[pwl] = [ 0 $&rail 1 $&rail ]
tran 50n 40u 0 200n
rusage time trantime accept rejected
write stress_float.raw
destroy all
alter ren = 1k

* settled disabled state at in 1.0 and 2.3 V, from the disabled operating point
alter @ven[pwl] = [ 0 0 1 0 ]
foreach level 1.0 2.3
  alter @vin[pwl] = [ 0 $level 1 $level ]
  tran 200n 100u 0 1u
  rusage time trantime accept rejected
  let drift = abs(v(xdut.xloop.xcore.s)[length(v(xdut.xloop.xcore.s)) - 1] - v(xdut.xloop.xcore.s)[0]) * 1000
  let vmid = v(xdut.xloop.vmid)[0]
  echo "disabled at in $level V: vmid $&vmid V, pair source drifts $&drift mV over 100 us"
  write stress_disabled_{$level}.raw
  destroy all
end

if $failed = 1
  echo "vmax_v = failed"
end
.endc
.end
