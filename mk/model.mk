# crest-stack model records and datasheet

# Keep the caller's default goal, because this fragment can be included above its first target.
model_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
MODEL_SAMPLES ?= 20
MODEL_JOBS ?= 4
MODEL_RUN := build/model_record
# the sign-off run that the datasheet reads, build/signoff of the tree that ran CI
DATASHEET_SIGNOFF ?= build/signoff
DATASHEET_RUN ?= the sign-off run in $(DATASHEET_SIGNOFF)

.PHONY: model-records datasheet

# Run outside CI: the trim bench on 20 samples at tt with its noise runs, then the records
model-records: logic layout
	CREST_MODEL_NOISE=1 signoff sim -j $(MODEL_JOBS) signoff/crest.toml trim --corner tt \
		--samples $(MODEL_SAMPLES) --out $(MODEL_RUN)
	$(PYTHON) -m crest.model_records $(MODEL_RUN)/spec/trim \
		--run "CREST_MODEL_NOISE=1 signoff sim signoff/crest.toml trim --corner tt --samples $(MODEL_SAMPLES)"

datasheet:
	$(PYTHON) -m crest.datasheet $(DATASHEET_SIGNOFF) --run "$(DATASHEET_RUN)"

.DEFAULT_GOAL := $(model_default_goal)
