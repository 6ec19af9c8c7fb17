* crest-stack stage-1 stack bench

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $ROOT/cells/crest_stage2.spice
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice

* supplies, 10 uA reference, input through 1 kOhm, code 0, 10 pF load
.include $ROOT/benches/harness.inc

* follower: crest closes out back to inn
xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1

* name the run from the -D corner=NAME option
if $?corner
  set heading = "$corner"
else
  set heading = "unnamed"
end
echo "stage1: sweeping vin at $heading, $temp C"

dc vin 1.0 2.3 0.65

* Stop here when the sweep failed, because every row below would be missing.
let found = 0
let found = length(v(out))
if found < 3
  echo "stage1: the dc sweep did not reach all three input levels"
  quit 1
end

* gather the stack nodes
let vin = v(in)
let out = v(out)
let vds1a = v(xdut.xloop.xcore.da) - v(xdut.xloop.xcore.s)
let vds1b = v(xdut.xloop.xcore.db) - v(xdut.xloop.xcore.s)
let tail = v(xdut.xloop.xcore.t)
let pairsource = v(xdut.xloop.xcore.s)
let fl = v(xdut.xloop.xcore.fl)
let fr = v(xdut.xloop.xcore.fr)
let vds3a = v(xdut.xloop.xcore.fr) - v(xdut.xloop.xcore.da)
let vds3b = v(xdut.xloop.xcore.fl) - v(xdut.xloop.xcore.db)
let yl = v(xdut.xloop.xcore.yl)
let yr = v(xdut.xloop.xcore.yr)
let o1 = v(xdut.xloop.o1)
let x = v(xdut.xloop.xs2.x)
let cs = v(xdut.xloop.xs2.cs)
let v0 = v(xdut.xloop.xbias.v0)
let vmid = v(xdut.xloop.vmid)
let supply = v(vdd)
let logic = v(vlogic)

* set the windows; rows without one get limits no node can reach
let open = 0 * vin
foreach name vin out vds1a vds1b tail pairsource fl fr vds3a vds3b yl yr o1 x cs v0 vmid
  let {$name}_low = open - 100
  let {$name}_high = open + 100
end
let vds1a_low = open + 0.1
let vds1b_low = open + 0.1
let tail_low = open + 0.15
let tail_high = pairsource - 0.15
let vds3a_low = open + 0.15
let vds3a_high = open + 1.8
let vds3b_low = open + 0.15
let vds3b_high = open + 1.8
let x_low = open + 2.45
let x_high = open + 2.8
let cs_low = open + 0.5
let cs_high = open + 0.7

* Keep these notes in the order of the foreach below. ngspice lowers their case.
set notes = ( "in" "out" "pair vds1, da - s, at least 0.100" "pair vds1, db - s, at least 0.100" "tail sink vds, t, 0.150 to s - 0.150" "s" "fold node fl" "fold node fr" "f - d, fr - da, 0.150 to 1.800" "f - d, fl - db, 0.150 to 1.800" "cascode midpoint yl" "cascode midpoint yr" "o1" "x, xs2.x, 2.450 to 2.800" "stage-2 cs drain, xs2.cs, 0.500 to 0.700" "v0, xbias.v0" "vmid" )

* print the table, one row a node and one column an input level
let shown = floor(supply[0] * 1000 + 0.5) / 1000
let rail = floor(logic[0] * 1000 + 0.5) / 1000
echo
echo "stage1 stack windows at $heading, $temp C, vdd $&shown V, vlogic $&rail V"
echo "volts at vin 1.0, 1.65 and 2.3 V, * marks a value outside its window"
let misses = 0
let row = 1
foreach name vin out vds1a vds1b tail pairsource fl fr vds3a vds3b yl yr o1 x cs v0 vmid
  let values = $name
  let low = {$name}_low
  let high = {$name}_high
  let column = 0
  while column < 3
    let value = values[column]
    let milli = floor(abs(value) * 1000 + 0.5)
    let whole = floor(milli / 1000)
    let fraction = milli - 1000 * whole
    if value < 0
      echo -n "-"
    else
      echo -n " "
    end
    echo -n "$&whole"
    if fraction < 10
      echo -n ".00"
    else
      if fraction < 100
        echo -n ".0"
      else
        echo -n "."
      end
    end
    echo -n "$&fraction"
    let below = low[column]
    let above = high[column]
    if (value < below) | (value > above)
      echo -n "*  "
      let misses = misses + 1
    else
      echo -n "   "
    end
    let column = column + 1
  end
  echo "$notes[$&row]"
  let row = row + 1
end
echo "stage1 window misses $&misses"
echo "stage1 bench done"
.endc
