* crest-stack mid-rail load bench

.include $ROOT/cells/crest_midrail.spice

* supply and a load current into vmid, stepped by the sweep
vsup vdd 0 {vdd}
iload 0 vmid 0
cwire vmid 0 30f

xmid vdd 0 vmid crest_midrail

.control
set num_threads=1

* name the run from the -D corner=NAME option
if $?corner
  set heading = "$corner"
else
  set heading = "unnamed"
end
echo "midrail: sweeping the load from -10 to +10 uA at $heading, $temp C"

* sweep the load; a positive load flows into vmid, so the follower sinks it
dc iload -10u 10u 1u

* Stop here when the sweep failed, because every row below would be missing.
let found = 0
let found = length(v(vmid))
if found < 21
  echo "midrail: the dc sweep did not reach every load step"
  quit 1
end

* gather the figures at -10, 0 and +10 uA
let supply = v(vdd)[10]
let half = supply / 2
let idle = v(vmid)[10]
let sourcing = v(vmid)[0]
let sinking = v(vmid)[20]
let low = vecmin(v(vmid))
let high = vecmax(v(vmid))
let move = (vecmax(abs(v(vmid) - idle))) * 1000
let offset = (idle - half) * 1000
let drawn = -i(vsup)[10] * 1e6
let drawnmax = vecmax(-i(vsup)) * 1e6
let nvds = vecmax(v(vdd) - v(vmid))
let pvds = vecmax(v(vmid))
let nvgs = vecmax(v(xmid.na) - v(vmid))
let pvgs = vecmax(v(vmid) - v(xmid.pb))

echo
echo "midrail hold at $heading, $temp C, vdd $&supply V"
echo "vmid idle $&idle V, $&offset mV from vdd/2"
echo "vmid sourcing 10 uA $&sourcing V, sinking 10 uA $&sinking V"
echo "largest move from idle over -10 to +10 uA $&move mV, limit 30 mV"
echo "supply current idle $&drawn uA, largest $&drawnmax uA, limit 40 uA"
echo "follower VDS largest: NMOS $&nvds V, PMOS $&pvds V, limit 1.95 V"
echo "follower VGS largest: NMOS $&nvgs V, PMOS $&pvgs V"
let misses = 0
if move > 30
  let misses = misses + 1
end
if drawnmax > 40
  let misses = misses + 1
end
if nvds > 1.95
  let misses = misses + 1
end
if pvds > 1.95
  let misses = misses + 1
end
if abs(offset) > 150
  let misses = misses + 1
end
echo "midrail misses $&misses"
echo "midrail bench done"
.endc
