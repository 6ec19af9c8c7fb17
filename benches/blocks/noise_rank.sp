* crest-stack input noise contributors, schematic

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $ROOT/cells/crest_stage2.spice
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

* use the Sparse solver, because .noise reads wrong under KLU
.options sparse

.control
set num_threads=1
save out vs
set failed = 0

* refer the noise to vin and leave out the bench's own 1 kOhm
alter @vin[acmag] = 1
alter @rin[noisy] = 0

* check that the operating point follows the input
op
let error = abs(v(out) - v(vs))
if error > 0.05
  echo "check: output off the input by more than 50 mV"
  set failed = 1
end

* measure the gain from vin to out on the grid of the noise run
ac dec 10 10 10meg
let gain = mag(v(out))

* check that the follower is closed, with unity gain at 10 Hz
let unity = gain[0]
if abs(unity - 1) > 0.01
  echo "check: gain $&unity at 10 Hz"
  set failed = 1
end

let point = gain[20]
set gain_1k = "$&point"
let point = gain[30]
set gain_10k = "$&point"
let point = gain[40]
set gain_100k = "$&point"
let point = real(frequency[30])
set grid = "$&point"

* Run the noise with its own default outputs, which the save list above would drop. The last
* argument keeps every device's own noise vectors, at every point of the grid.
delete all
noise v(out) vin dec 10 10 10meg 1
setplot noise1

* check that both runs put 10 kHz at the same point
let step = real(frequency[30])
if abs(step / $grid - 1) > 1e-6
  echo "check: noise and ac grids differ"
  set failed = 1
end
if abs(step / 1e4 - 1) > 1e-6
  echo "check: 10 kHz is not on the grid"
  set failed = 1
end

* refer the output density to the input, in nV/rtHz
let en_1k = onoise_spectrum[20] / $gain_1k * 1e9
let en_10k = onoise_spectrum[30] / $gain_10k * 1e9
let en_100k = onoise_spectrum[40] / $gain_100k * 1e9
* rank the devices by their share at 10 kHz, fingers summed
* A fingered device is named by its stem and the count of its fingers (stem_0 to stem_N-1).
* Keep the three lists in the same order. Devices outside them are summed into the rest.
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set devices = ( xcore.xm1a xcore.xm1b xcore.xm3a xcore.xm3b xcore.xmt xcore.xmtc xcore.xpsl xcore.xpsr )
set devices = ( $devices xcore.xpc1l xcore.xpc1r xcore.xpc2l xcore.xpc2r xcore.xncl xcore.xncr xcore.xnml xcore.xnmr )
set devices = ( $devices xs2.xmcs xs2.xmcn xs2.xmps xs2.xmpc xcore.xpul xcore.xpur )
set models = ( $n $n $n $n $n $n $p $p $p $p $p $p $n $n $n $n $n $n $p $p $p $p )
set fingers = ( 8 8 24 24 4 8 13 13 6 6 3 3 3 3 6 6 0 4 12 24 0 0 )
let total = onoise_spectrum[30] ^ 2
let listed = 0
let first = 0
let second = 0
let third = 0
set top1 = none
set top2 = none
set top3 = none
let row = 1
foreach device $devices
  set model = $models[$&row]
  set count = $fingers[$&row]
  let power = 0
  if $count = 0
    let part = onoise.m.xdut.xloop.{$device}.{$model}
    let power = part[30] ^ 2
  else
    let finger = 0
    while finger < $count
      let part = onoise.m.xdut.xloop.{$device}_{$&finger}.{$model}
      let power = power + part[30] ^ 2
      let finger = finger + 1
    end
  end
  let listed = listed + power
  if power > first
    let third = second
    set top3 = $top2
    let second = first
    set top2 = $top1
    let first = power
    set top1 = $device
  else
    if power > second
      let third = second
      set top3 = $top2
      let second = power
      set top2 = $device
    else
      if power > third
        let third = power
        set top3 = $device
      end
    end
  end
  let row = row + 1
end

* print them input-referred, with their share of the noise power
foreach rank 1 2 3
  if $rank = 1
    let power = first
    set device = $top1
  end
  if $rank = 2
    let power = second
    set device = $top2
  end
  if $rank = 3
    let power = third
    set device = $top3
  end
  let density = floor(sqrt(power) / $gain_10k * 1e10 + 0.5) / 10
  let share = floor(100 * power / total + 0.5)
  echo "check: contributor $rank at 10 kHz is $device, $&density nV/rtHz, $&share % of the power"
end
let rest = floor(100 * (total - listed) / total + 0.5)
echo "check: devices outside the list carry $&rest % of the power at 10 kHz"

if $failed = 0
  echo "noise: $&en_10k nV/rtHz at 10 kHz"
else
  echo "noise: failed"
end
echo "noise_rank bench done"
.endc
.end
