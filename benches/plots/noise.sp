* crest-stack input noise curve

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
set filetype=binary
set appendwrite
save out vs

* refer the noise to vin and leave out the bench's own 1 kOhm
alter @vin[acmag] = 1
alter @rin[noisy] = 0

op
write noise.raw

* take the gain from vin to out on the grid of the noise run
ac dec 20 10 10meg
write noise.raw

* run the noise with its own default outputs, which the save list above would drop
delete all
noise v(out) vin dec 20 10 10meg
setplot noise1
write noise.raw
echo "noise bench done"
.endc
