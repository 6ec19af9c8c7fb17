* crest-stack transfer curve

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

* sweep the input in 10 mV steps at code 0
dc vin 1.0 2.3 0.01
write transfer.raw
echo "transfer bench done"
.endc
