# crest-stack layouts: one gdstk script a drawn block, sharing layout/draw.py

# Keep the caller's default goal, because this fragment can be included above its first target.
layout_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
PYTHON_EXE ?= python3

DRAWN := crest_core crest_stage2 crest_bias crest_midrail

.PHONY: layout layout-png

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py $@

# Drop the wire estimates (cw...) for LVS, which refuses ideal elements, and include the DAC by its full path.
build/lvs/%.spice: cells/%.spice
	@mkdir -p $(@D)
	sed -e '/^[[:space:]]*[cC][wW]/d' \
	    -e 's|^\.include crest_trimdac\.spice|.include $(CURDIR)/cells/crest_trimdac.spice|' $< > $@

layout-png: $(DRAWN:%=doc/img/%_layout.png)

doc/img/%_layout.png: build/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

.DEFAULT_GOAL := $(layout_default_goal)
