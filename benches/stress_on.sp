crest-stack enabled stress bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam rail = {vlogic}

.control
set num_threads=1
set failed = 0

* Each edge is run twice. A coarse run covers the slewing and settling, and a short run of 10 ps
* steps starts from the operating point of the state before the edge.

* coarse: code -32, then +31 from 10 us; input 1.0 to 2.3 V and back with 1 ns edges in each half
alter @vin[pwl] = [ 0 1.0 2u 1.0 2.001u 2.3 6u 2.3 6.001u 1.0 12u 1.0 12.001u 2.3 16u 2.3 16.001u 1.0 ]
alter @vt5[pwl] = [ 0 $&rail 10u $&rail 10.001u 0 ]
alter @vt4[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt3[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt2[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt1[pwl] = [ 0 0 10u 0 10.001u $&rail ]
alter @vt0[pwl] = [ 0 0 10u 0 10.001u $&rail ]
tran 5n 20u 0 20n
rusage time trantime accept rejected
let start = abs(v(out)[0] - 1.0) * 1000
let vmid = v(xdut.xloop.vmid)[0]
echo "coarse: out starts $&start mV off in, vmid $&vmid V"
if start > 40
  echo "check: enabled operating point off the input"
  set failed = 1
end
write stress_coarse_steps.raw
destroy all

* fine: each input edge at codes -32 and +31, from the settled level before it. Each run
* follows the edge for 10 ns at 10 ps; later peaks are slow enough for the medium and coarse runs.
foreach code -32 31
  let upper = rail * ($code lt 0)
  let lower = rail - upper
  alter @vt5[pwl] = [ 0 $&upper 1 $&upper ]
  alter @vt4[pwl] = [ 0 $&lower 1 $&lower ]
  alter @vt3[pwl] = [ 0 $&lower 1 $&lower ]
  alter @vt2[pwl] = [ 0 $&lower 1 $&lower ]
  alter @vt1[pwl] = [ 0 $&lower 1 $&lower ]
  alter @vt0[pwl] = [ 0 $&lower 1 $&lower ]

  alter @vin[pwl] = [ 0 1.0 1n 1.0 2n 2.3 ]
  tran 10p 12n 0 10p
  rusage time trantime accept rejected
  write stress_fine_rise_{$code}.raw
  destroy all

  * slewing and settling at 500 ps
  tran 500p 1u 0 500p
  rusage time trantime accept rejected
  write stress_medium_rise_{$code}.raw
  destroy all

  alter @vin[pwl] = [ 0 2.3 1n 2.3 2n 1.0 ]
  tran 10p 12n 0 10p
  rusage time trantime accept rejected
  let start = abs(v(out)[0] - 2.3) * 1000
  echo "fine, code $code: out starts $&start mV off in before the falling edge"
  if start > 40
    echo "check: enabled operating point off the input at code $code"
    set failed = 1
  end
  write stress_fine_fall_{$code}.raw
  destroy all

  tran 500p 1u 0 500p
  rusage time trantime accept rejected
  write stress_medium_fall_{$code}.raw
  destroy all
end

* fine: the code change from -32 to +31 at in 1.0 V
alter @vin[pwl] = [ 0 1.0 1 1.0 ]
alter @vt5[pwl] = [ 0 $&rail 1n $&rail 2n 0 ]
alter @vt4[pwl] = [ 0 0 1n 0 2n $&rail ]
alter @vt3[pwl] = [ 0 0 1n 0 2n $&rail ]
alter @vt2[pwl] = [ 0 0 1n 0 2n $&rail ]
alter @vt1[pwl] = [ 0 0 1n 0 2n $&rail ]
alter @vt0[pwl] = [ 0 0 1n 0 2n $&rail ]
tran 10p 25n 0 10p
rusage time trantime accept rejected
write stress_fine_code.raw

if $failed = 1
  echo "vmax_v = failed"
end
.endc
.end
