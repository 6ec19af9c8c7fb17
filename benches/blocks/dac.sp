* crest-stack trim DAC bench

.include $ROOT/cells/crest_trimdac.spice

* reference, fold nodes and cascode gates held by sources
iref 0 iref 10u
vfl fl 0 2.2
vfr fr 0 2.2
vcd vcd 0 1.05
vcn2 vcn2 0 1.5
vdis dis 0 0

* code in offset binary, set by alter below
vsel5 sel5 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vselb5 selb5 0 1.8
vselb4 selb4 0 1.8
vselb3 selb3 0 1.8
vselb2 selb2 0 1.8
vselb1 selb1 0 1.8
vselb0 selb0 0 1.8

xdac 0 iref fl fr vcd vcn2 dis sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0 crest_trimdac

.control
set num_threads=1

* name the run from the -D corner=NAME option and the seed option
if $?corner
  set heading = "$corner"
else
  set heading = "unnamed"
end
if $?seed
  set sample = "seed $seed"
else
  set sample = "no mismatch"
end
echo "dac: stepping codes 0 to 63 at $heading, $temp C, $sample"

* step the code, one operating point a code
let current = vector(64) * 0
let nodes0 = vector(8) * 0
let nodes63 = vector(8) * 0
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let high = 1.8 * (rest % 2)
    let low = 1.8 - high
    alter vsel$bit dc = $&high
    alter vselb$bit dc = $&low
    let rest = floor(rest / 2)
  end
  destroy all
  op

  * Stop here when the operating point failed, because the vectors below would be stale.
  let found = 0
  let found = length(i(vfl)) + length(i(vfr))
  if found < 2
    echo "dac: no operating point at code $&code"
    quit 1
  end

  * record I(fr) - I(fl); both currents flow into the DAC, so the source currents are negative
  let current[code] = i(vfl) - i(vfr)
  if code eq 0
    let nodes0[0] = v(xdac.bl)
    let nodes0[1] = v(xdac.br)
    let nodes0[2] = v(xdac.a0)
    let nodes0[3] = v(xdac.a1)
    let nodes0[4] = v(xdac.a2)
    let nodes0[5] = v(xdac.a3)
    let nodes0[6] = v(xdac.a4)
    let nodes0[7] = v(xdac.a5)
  end
  if code eq 63
    let nodes63[0] = v(xdac.bl)
    let nodes63[1] = v(xdac.br)
    let nodes63[2] = v(xdac.a0)
    let nodes63[3] = v(xdac.a1)
    let nodes63[4] = v(xdac.a2)
    let nodes63[5] = v(xdac.a3)
    let nodes63[6] = v(xdac.a4)
    let nodes63[7] = v(xdac.a5)
  end
  let code = code + 1
end

* derive LSB, steps and DNL
let lsb = (current[63] - current[0]) / 63
if lsb <= 0
  echo "dac: full-scale current does not rise from code 0 to 63"
  quit 1
end
let step = current[1,63] - current[0,62]
let dnl = step / lsb - 1
let smallest = vecmin(step) / lsb

* report
echo
echo "trim DAC at $heading, $temp C, $sample"
let span0 = floor(current[0] * 1e9 + 0.5)
let span63 = floor(current[63] * 1e9 + 0.5)
echo "I(fr) - I(fl) from $&span0 nA at code 0 to $&span63 nA at code 63"
let shown = floor(lsb * 1e11 + 0.5) / 100
echo "mean LSB $&shown nA"

echo "carry DNL in LSB"
let worst = 0
let worstcode = 0
let code = 1
while code < 63
  let value = dnl[code]
  let shown = floor(value * 1e4 + 0.5) / 1e4
  let next = code + 1
  echo "carry $&code to $&next DNL $&shown LSB"
  if abs(value) > abs(worst)
    let worst = value
    let worstcode = code
  end
  let code = code + 2
end
let shown = floor(worst * 1e4 + 0.5) / 1e4
let next = worstcode + 1
echo "worst carry DNL $&shown LSB at $&worstcode to $&next"

let shown = floor(smallest * 1e4 + 0.5) / 1e4
if smallest > 0
  echo "monotonic yes, smallest step $&shown LSB"
else
  echo "monotonic no, smallest step $&shown LSB"
end

echo "switch nodes in V at codes 0 and 63, window 0.3 to 1.0 V, * marks a miss"
let misses = 0
let index = 0
foreach node bl br a0 a1 a2 a3 a4 a5
  let pair = vector(2)
  let pair[0] = nodes0[index]
  let pair[1] = nodes63[index]
  let column = 0
  while column < 2
    let value = pair[column]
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
    if (value < 0.3) | (value > 1.0)
      echo -n "*  "
      let misses = misses + 1
    else
      echo -n "   "
    end
    let column = column + 1
  end
  echo "$node"
  let index = index + 1
end
echo "switch node misses $&misses"
echo "dac bench done"
.endc
