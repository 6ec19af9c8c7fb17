* crest-stack step curve

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $ROOT/cells/crest_stage2.spice
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest

.control
set num_threads=1
set filetype=binary
save in out vs

* step the source 1.0 to 1.5 V at 2 us and back at 6 us, 1 ns edges
* The operating point takes the dc value of vin, not the pulse, so set both.
alter @vin[dc] = 1.0
alter @vin[pulse] = [ 1.0 1.5 2u 1n 1n 3.999u 20u ]
tran 1n 10u 0 1n
write step.raw
echo "step bench done"
.endc
