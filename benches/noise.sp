crest-stack input noise bench

.include $ROOT/cells/crest.spice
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
* The drawn core carries the extractor's device names, so the contributors are ranked by
* benches/blocks/noise_rank.sp on the schematic (make noise-rank).

if $failed = 0
  echo "en_10k_nv = $&en_10k"
  echo "en_1k_nv = $&en_1k"
  echo "en_100k_nv = $&en_100k"
else
  echo "en_10k_nv = failed"
  echo "en_1k_nv = failed"
  echo "en_100k_nv = failed"
end
.endc
.end
