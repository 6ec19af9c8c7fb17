# crest-stack core layout

# Keep the caller's default goal, because this fragment can be included above its first target.
layout_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/gds/crest_core.gds build/lvs/crest_core.spice

build/gds/crest_core.gds: layout/crest_core.py
	@mkdir -p $(@D)
	$(PYTHON) layout/crest_core.py $@

# Drop the wire estimates (cw...) for LVS, which refuses ideal elements, and include the DAC by its full path.
build/lvs/crest_core.spice: cells/crest_core.spice
	@mkdir -p $(@D)
	sed -e '/^[[:space:]]*[cC][wW]/d' \
	    -e 's|^\.include crest_trimdac\.spice|.include $(CURDIR)/cells/crest_trimdac.spice|' $< > $@

layout-png: doc/img/crest_core_layout.png

doc/img/crest_core_layout.png: build/gds/crest_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

.DEFAULT_GOAL := $(layout_default_goal)
