# crest-stack crossing runs

# Keep the caller's default goal, because this fragment can be included above its first target.
crossings_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
CROSSINGS_JOBS ?= 3

.PHONY: crossings

# Run outside CI: about an hour with three jobs.
crossings: logic
	$(PYTHON) -m crest.crossings --jobs $(CROSSINGS_JOBS) --out build/crossings

.DEFAULT_GOAL := $(crossings_default_goal)
