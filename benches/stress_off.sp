crest-stack disabled stress bench

.include $ROOT/cells/crest.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.csparam rail = {vlogic}

.control
set num_threads=1

* enable edges with out at 1.0 V, then at 2.3 V, each after 60 us disabled; then vlogic lost for 20 us
alter @vin[pwl] = [ 0 1.0 75u 1.0 75.001u 2.3 ]
alter @ven[pwl] = [ 0 $&rail 5u $&rail 5.001u 0 65u 0 65.001u $&rail 80u $&rail 80.001u 0 140u 0 140.001u $&rail 150u $&rail 151u 0 171u 0 172u $&rail ]
alter @vlog[pwl] = [ 0 $&rail 150u $&rail 151u 0 171u 0 172u $&rail ]
tran 10n 190u 0 50n
write stress_edges.raw
destroy all

* en floating from its own operating point; the pin pull-down must read it as low
alter ren = 1e12
alter @ven[pwl] = [ 0 $&rail 1 $&rail ]
alter @vlog[pwl] = [ 0 $&rail 1 $&rail ]
tran 50n 40u 0 200n
write stress_float.raw
destroy all
alter ren = 1k

* settled disabled state at in 1.0 and 2.3 V, from the disabled operating point
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vin[pwl] = [ 0 1.0 1 1.0 ]
tran 200n 100u 0 1u
let drift = abs(v(xdut.xloop.xcore.s)[length(v(xdut.xloop.xcore.s)) - 1] - v(xdut.xloop.xcore.s)[0]) * 1000
echo "disabled at in 1.0 V: pair source drifts $&drift mV over 100 us from the operating point"
write stress_disabled_low.raw
destroy all
alter @vin[pwl] = [ 0 2.3 1 2.3 ]
tran 200n 100u 0 1u
let drift = abs(v(xdut.xloop.xcore.s)[length(v(xdut.xloop.xcore.s)) - 1] - v(xdut.xloop.xcore.s)[0]) * 1000
echo "disabled at in 2.3 V: pair source drifts $&drift mV over 100 us from the operating point"
write stress_disabled_high.raw
.endc
.end
