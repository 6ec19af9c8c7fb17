# crest-stack gate-oxide breakdown record

# Keep the caller's default goal, because this fragment can be included above its first target.
breakdown_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3

.PHONY: breakdown

# Run outside CI: 29 runs at tt, two at a time, a few minutes in all.
breakdown: logic
	$(PYTHON) -m crest.breakdown --jobs 2 --out build/breakdown

.DEFAULT_GOAL := $(breakdown_default_goal)
