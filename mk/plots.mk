# crest-stack datasheet plots

# Keep the caller's default goal, because this fragment can be included above its first target.
plots_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
PLOTS_DIR := build/plots
# corners of the locked limits, named as the sign-off names them
PLOTS_CORNERS := $(shell $(PYTHON) -m crest.corners list)
PLOTS_INPUTS := $(patsubst %,cells/%.spice,crest_midrail crest_bias crest_core crest_stage2 crest_trimdac crest) \
	benches/harness.inc benches/pins.inc build/logic/trim_ctrl.spice
PLOTS_IMAGES := $(patsubst %,doc/img/%.png,error_vs_input loop_gain step noise)

.PHONY: plots

plots: $(PLOTS_IMAGES)

# run ngspice once for each bench and corner
$(PLOTS_DIR)/transfer_%.raw: benches/plots/transfer.sp $(PLOTS_INPUTS)
	@$(PYTHON) -m crest.plots run transfer $*

$(PLOTS_DIR)/loop_%.raw: benches/plots/loop.sp $(PLOTS_INPUTS)
	@$(PYTHON) -m crest.plots run loop $*

$(PLOTS_DIR)/step_%.raw: benches/plots/step.sp $(PLOTS_INPUTS)
	@$(PYTHON) -m crest.plots run step $*

$(PLOTS_DIR)/noise_%.raw: benches/plots/noise.sp $(PLOTS_INPUTS)
	@$(PYTHON) -m crest.plots run noise $*

# draw the figures
doc/img/error_vs_input.png: $(patsubst %,$(PLOTS_DIR)/transfer_%.raw,$(PLOTS_CORNERS)) crest/plots.py
	@$(PYTHON) -m crest.plots draw transfer

doc/img/loop_gain.png: $(patsubst %,$(PLOTS_DIR)/loop_%.raw,$(PLOTS_CORNERS)) crest/plots.py
	@$(PYTHON) -m crest.plots draw loop

doc/img/step.png: $(patsubst %,$(PLOTS_DIR)/step_%.raw,$(PLOTS_CORNERS)) crest/plots.py
	@$(PYTHON) -m crest.plots draw step

doc/img/noise.png: $(PLOTS_DIR)/noise_tt.raw crest/plots.py
	@$(PYTHON) -m crest.plots draw noise

.DEFAULT_GOAL := $(plots_default_goal)
