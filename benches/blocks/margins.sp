* crest-stack signal-path saturation margins

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $ROOT/cells/crest_stage2.spice
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice

* supplies, 10 uA reference, input through 1 kOhm, code 0, 10 pF load
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1

if $?corner
  set heading = "$corner"
else
  set heading = "unnamed"
end
echo "margins: operating points at $heading, $temp C"

* Name one finger of each device, since the fingers of a device share their nodes.
* Keep the labels in the order of the devices. ngspice lowers their case.
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set devices = ( xcore.xm1a_0.$n xcore.xm1b_0.$n xcore.xm3a_0.$n xcore.xm3b_0.$n xcore.xmt_0.$n xcore.xmtc_0.$n )
set devices = ( $devices xcore.xpsl_0.$p xcore.xpsr_0.$p xcore.xpc1l_0.$p xcore.xpc1r_0.$p xcore.xpc2l_0.$p xcore.xpc2r_0.$p )
set devices = ( $devices xcore.xncl_0.$n xcore.xncr_0.$n xcore.xnml_0.$n xcore.xnmr_0.$n )
set devices = ( $devices xs2.xmcs.$n xs2.xmcn_0.$n xs2.xmps_0.$p xs2.xmpc_0.$p )
set names = ( xm1a xm1b xm3a xm3b xmt xmtc xpsl xpsr xpc1l xpc1r xpc2l xpc2r xncl xncr xnml xnmr xmcs xmcn xmps xmpc )
set labels = ( "pair" "pair" "tracking cascode" "tracking cascode" "tail sink" "tail cascode" "fold source" "fold source" "fold cascode" "fold cascode" "fold second cascode" "fold second cascode" "mirror cascode" "mirror cascode" "mirror" "mirror" "stage-2 cs" "stage-2 cascode" "stage-2 load" "stage-2 load cascode" )
let margin = vector(40) * 0
let vds = vector(40) * 0
set nodes = ( vcn2 vcn3 vcp2 vcp3 xbias.v0 xs2.x xs2.cs xcore.yl xcore.mt )
let levels = vector(18) * 0

* run both input levels
let column = 0
foreach level 1.0 2.3
  alterparam vset = $level
  reset
  op

  * Stop here when the operating point failed, because the vectors would be stale.
  let found = 0
  let found = length(v(out))
  if found < 1
    echo "margins: no operating point at vin $level"
    quit 1
  end

  let index = 0
  foreach node $nodes
    let levels[2 * index + column] = v(xdut.xloop.{$node})
    let index = index + 1
  end

  let index = 0
  foreach device $devices
    let drain = @m.xdut.xloop.{$device}[vds]
    let saturation = @m.xdut.xloop.{$device}[vdsat]
    let vds[2 * index + column] = abs(drain)
    let margin[2 * index + column] = abs(drain) - abs(saturation)
    let index = index + 1
  end
  let column = column + 1
end

* print VDS and VDS - VDSAT in mV, one row a device
let shown = floor(v(vdd) * 1000 + 0.5) / 1000
let rail = floor(v(vlogic) * 1000 + 0.5) / 1000
echo
echo "margins at $heading, $temp C, vdd $&shown V, vlogic $&rail V"
echo "mV at vin 1.0 and 2.3 V: VDS, VDS - VDSAT; * marks a margin under 100 mV"
let misses = 0
let index = 0
foreach device $devices
  let row = index + 1
  echo -n "margins row"
  let column = 0
  while column < 2
    let value = floor(vds[2 * index + column] * 1000 + 0.5)
    echo -n " $&value"
    let value = floor(margin[2 * index + column] * 1000 + 0.5)
    echo -n " $&value"
    if value < 100
      echo -n "*"
      let misses = misses + 1
    end
    let column = column + 1
  end
  echo " $names[$&row] $labels[$&row]"
  let index = index + 1
end
echo "margins misses $&misses"

* print the tap and stack nodes in mV
let index = 0
foreach node $nodes
  let low = floor(levels[2 * index] * 1000 + 0.5)
  let high = floor(levels[2 * index + 1] * 1000 + 0.5)
  echo "margins node $&low $&high $node"
  let index = index + 1
end
echo "margins bench done"
.endc
