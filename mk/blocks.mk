# crest-stack block benches

# Keep the caller's default goal, because this fragment can be included above its first target.
blocks_default_goal := $(.DEFAULT_GOAL)

BLOCKS_DIR := build/blocks
BLOCKS_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
PYTHON ?= python3

# Corners come from signoff/crest.limits.toml; a crossing is a corner with conditions on top.
BLOCKS_CORNERS := $(shell $(PYTHON) -m crest.corners list)
blocks_at_slow_hot := slow temp=125
blocks_at_fast_cold := fast temp=-40
blocks_at_fast_low := fast vdd=3.0
blocks_at_slow_low_rc := slow res=low cap=low
blocks_at_fast_high_rc := fast res=high cap=high
BLOCKS_CROSSINGS := slow_hot fast_cold fast_low slow_low_rc fast_high_rc

BLOCKS_DAC_LOGS := $(patsubst %,$(BLOCKS_DIR)/dac_%.log,$(BLOCKS_CORNERS))
BLOCKS_SAMPLE_LOGS := $(patsubst %,$(BLOCKS_DIR)/dac_tt_seed%.log,$(BLOCKS_SEEDS))
BLOCKS_STAGE1_LOGS := $(patsubst %,$(BLOCKS_DIR)/stage1_%.log,$(BLOCKS_CORNERS) slow_hot fast_cold)
BLOCKS_MIDRAIL_LOGS := $(patsubst %,$(BLOCKS_DIR)/midrail_%.log,$(BLOCKS_CORNERS) $(BLOCKS_CROSSINGS))
BLOCKS_CELLS := $(patsubst %,cells/%.spice,crest_midrail crest_bias crest_core crest_stage2 crest_trimdac crest)

# Write a top deck for one run and run it from BLOCKS_DIR: $(1) bench, $(2) run name, $(3) seed or empty.
# The run name is a corner of the locked file or a crossing listed above.
define blocks_run
@echo "blocks: $(1) at $(2)$(if $(3), with mismatch seed $(3))"
@command -v ngspice > /dev/null || { echo "blocks: ngspice is not on PATH"; exit 1; }
@test -n "$$PDK_ROOT" || { echo "blocks: PDK_ROOT is not set"; exit 1; }
@mkdir -p $(BLOCKS_DIR)
@$(PYTHON) -m crest.corners deck $(or $(word 1,$(blocks_at_$(2))),$(2)) \
	$(patsubst %,--at %,$(wordlist 2,9,$(blocks_at_$(2)))) $(if $(3),--seed $(3)) \
	--title 'crest-stack $(1) bench, $(2)$(if $(3), seed $(3))' \
	--include '$(CURDIR)/benches/blocks/$(1).sp' --out $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).sp
@cd $(BLOCKS_DIR) && ROOT='$(CURDIR)' ngspice -b -D corner=$(2) $(1)_$(2)$(if $(3),_seed$(3)).sp \
	> $(1)_$(2)$(if $(3),_seed$(3)).run 2>&1 \
	|| { tail -n 20 $(1)_$(2)$(if $(3),_seed$(3)).run; echo "blocks: ngspice failed on $(1) at $(2), see $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run"; exit 1; }
@grep -q '^$(1) bench done' $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run \
	|| { echo "blocks: $(1) at $(2) stopped before its report, see $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run"; exit 1; }
@! grep -i -w -e nan -e error $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run \
	|| { echo "blocks: $(1) at $(2) printed an error or NaN, see $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run"; exit 1; }
@mv $(BLOCKS_DIR)/$(1)_$(2)$(if $(3),_seed$(3)).run $@
endef

# Summarize the mismatch samples. The 31 to 32 carry switches 63 units, so its sigma is the unit sigma times sqrt(63).
define blocks_spread
FNR == 1 { count++; name[count] = FILENAME; sub(/.*seed/, "", name[count]); sub(/\.log$$/, "", name[count]) }
/^carry 31 to 32 DNL / { carry[count] = $$6; seen[count]++ }
/^worst carry DNL / { worst[count] = $$4; at[count] = $$7 " to " $$9; seen[count]++ }
/^monotonic yes/ { monotonic++ }
END {
	if (count != samples) { print "blocks: expected " samples " sample logs, read " count; exit 1 }
	for (k = 1; k <= count; k++) {
		if (seen[k] != 2) { print "blocks: no carry figures in the log of seed " name[k]; exit 1 }
		sum += carry[k]
		if (k == 1 || (worst[k] < 0 ? -worst[k] : worst[k]) > (peak < 0 ? -peak : peak)) { peak = worst[k]; peakseed = name[k]; peakat = at[k] }
	}
	mean = sum / count
	for (k = 1; k <= count; k++) spread += (carry[k] - mean) ^ 2
	sigma = sqrt(spread / (count - 1))
	if (sigma == 0) { print "blocks: every seed gave the same 31 to 32 carry, so mismatch is not active"; exit 1 }
	printf "trim DAC mismatch at tt, 27 C, %d seeds\n", count
	printf "worst carry DNL over the samples %.4f LSB, seed %s at %s\n", peak, peakseed, peakat
	printf "carry 31 to 32 DNL mean %.4f LSB, sigma %.4f LSB\n", mean, sigma
	printf "unit sigma implied by the 31 to 32 carry %.2f %%\n", 100 * sigma / sqrt(63)
	printf "monotonic in %d of %d samples\n", monotonic, count
}
endef
export blocks_spread

.PHONY: blocks noise-rank

# three largest input noise contributors at tt, schematic
noise-rank: $(BLOCKS_DIR)/noise_rank_tt.log
	@grep '^check: contributor\|^check: devices outside\|^noise:' $<

$(BLOCKS_DIR)/noise_rank_tt.log: benches/blocks/noise_rank.sp benches/harness.inc benches/pins.inc $(BLOCKS_CELLS) build/logic/trim_ctrl.spice
	$(call blocks_run,noise_rank,tt,)

blocks: $(BLOCKS_DAC_LOGS) $(BLOCKS_SAMPLE_LOGS) $(BLOCKS_STAGE1_LOGS) $(BLOCKS_MIDRAIL_LOGS)
	@for log in $(BLOCKS_DAC_LOGS) $(BLOCKS_STAGE1_LOGS) $(BLOCKS_MIDRAIL_LOGS); do \
		echo; sed -n '/^trim DAC at /,/^dac bench done/p; /^stage1 stack windows at /,/^stage1 bench done/p; /^midrail hold at /,/^midrail bench done/p' $$log | grep -v 'bench done'; \
	done
	@echo
	@awk -v samples=$(words $(BLOCKS_SEEDS)) "$$blocks_spread" $(BLOCKS_SAMPLE_LOGS) > $(BLOCKS_DIR)/dac_mismatch.log \
		|| { cat $(BLOCKS_DIR)/dac_mismatch.log; rm -f $(BLOCKS_DIR)/dac_mismatch.log; exit 1; }
	@cat $(BLOCKS_DIR)/dac_mismatch.log

$(BLOCKS_DAC_LOGS): $(BLOCKS_DIR)/dac_%.log: benches/blocks/dac.sp cells/crest_trimdac.spice signoff/crest.limits.toml
	$(call blocks_run,dac,$*,)

$(BLOCKS_SAMPLE_LOGS): $(BLOCKS_DIR)/dac_tt_seed%.log: benches/blocks/dac.sp cells/crest_trimdac.spice signoff/crest.limits.toml
	$(call blocks_run,dac,tt,$*)

$(BLOCKS_STAGE1_LOGS): $(BLOCKS_DIR)/stage1_%.log: benches/blocks/stage1.sp benches/harness.inc benches/pins.inc $(BLOCKS_CELLS) build/logic/trim_ctrl.spice signoff/crest.limits.toml
	$(call blocks_run,stage1,$*,)

$(BLOCKS_MIDRAIL_LOGS): $(BLOCKS_DIR)/midrail_%.log: benches/blocks/midrail.sp cells/crest_midrail.spice signoff/crest.limits.toml
	$(call blocks_run,midrail,$*,)

.DEFAULT_GOAL := $(blocks_default_goal)
