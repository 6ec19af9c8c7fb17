* crest-stack loop-gain curve

.include $ROOT/cells/crest_midrail.spice
.include $ROOT/cells/crest_bias.spice
.include $ROOT/cells/crest_core.spice
.include $ROOT/cells/crest_stage2.spice
.include $ROOT/cells/crest.spice
.include $ROOT/build/logic/trim_ctrl.spice
.include $ROOT/benches/harness.inc

xdut vdd 0 vlogic in inn out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest_loop

* break the loop for AC only, T = -v(out)/v(inn)
vprobe inn out dc 0 ac 1

.control
set num_threads=1
set filetype=binary
set appendwrite
save out inn vs

* keep the operating point, so the plot can check that out follows vset
op
write loop.raw

ac dec 40 10 1g
write loop.raw
echo "loop bench done"
.endc
