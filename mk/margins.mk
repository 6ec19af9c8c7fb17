# crest-stack signal-path saturation margins

# Keep the caller's default goal, because this fragment can be included above its first target.
margins_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
MARGINS_DIR := build/margins
MARGINS_INPUTS := $(patsubst %,cells/%.spice,crest_midrail crest_bias crest_core crest_stage2 crest_trimdac crest) \
	benches/harness.inc benches/pins.inc benches/blocks/margins.sp build/logic/trim_ctrl.spice signoff/crest.limits.toml

# Write one top deck a condition and print their names. The corners come from the locked limits;
# the crossings take the process of the slow and fast corners at both ends of temperature, vdd and
# vlogic found there, and the typical process hot at the lowest vdd.
define margins_decks
import itertools, pathlib, sys, tomllib
limits = tomllib.load(open("signoff/crest.limits.toml", "rb"))
corners = {corner["name"]: corner for corner in limits["corner"]}
for name in ("tt", "slow", "fast"):
    if name not in corners:
        sys.exit(f"margins: corner {name} is not in signoff/crest.limits.toml")
def rail(corner):
    return corner["params"]["vlogic"]
temps = sorted({corner["temp"] for corner in corners.values()})
supplies = sorted({corner["vdd"] for corner in corners.values()})
rails = sorted({rail(corner) for corner in corners.values()})
runs = [(name, corner["process"], corner["temp"], corner["vdd"], rail(corner)) for name, corner in corners.items()]
for process in (corners["slow"]["process"], corners["fast"]["process"]):
    for temp, vdd, logic in itertools.product((temps[0], temps[-1]), (supplies[0], supplies[-1]), (rails[0], rails[-1])):
        runs.append((f"{process}_{temp}C_{vdd}V_{logic}V", process, temp, vdd, logic))
typical = corners["tt"]
runs.append((f"{typical['process']}_{temps[-1]}C_{supplies[0]}V_{rail(typical)}V", typical["process"], temps[-1], supplies[0], rail(typical)))
folder = pathlib.Path("$(MARGINS_DIR)")
folder.mkdir(parents=True, exist_ok=True)
for name, process, temp, vdd, logic in runs:
    name = name.replace("-", "m")
    (folder / f"{name}.sp").write_text(
        f"crest-stack margins bench, {name}\n"
        f".lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
        f".temp {temp}\n"
        f".param vdd={vdd} vlogic={logic}\n"
        ".include $$ROOT/benches/blocks/margins.sp\n"
        ".end\n")
    print(name)
endef
export margins_decks

# Run one deck from MARGINS_DIR and check that it reached its report.
define margins_run
name=$$1; \
echo "margins: $$name"; \
cd $(MARGINS_DIR) && ROOT='$(CURDIR)' ngspice -b -D corner=$$name $$name.sp > $$name.run 2>&1 \
	|| { tail -n 20 $$name.run; echo "margins: ngspice failed on $$name, see $(MARGINS_DIR)/$$name.run"; exit 1; }; \
grep -q '^margins bench done' $$name.run \
	|| { echo "margins: $$name stopped before its report, see $(MARGINS_DIR)/$$name.run"; exit 1; }; \
! grep -i -w -e nan -e error $$name.run \
	|| { echo "margins: $$name printed an error or NaN, see $(MARGINS_DIR)/$$name.run"; exit 1; }; \
mv $$name.run $$name.log
endef
export margins_run

# Sum up the worst margin of each device over every condition.
define margins_summary
/^margins at / { heading = $$3; sub(/,$$/, "", heading) }
/^margins row / {
	device = $$7
	label = $$7; for (k = 8; k <= NF; k++) label = label " " $$k
	for (column = 0; column < 2; column++) {
		value = $$(4 + 2 * column); sub(/\*/, "", value); value += 0
		where = heading (column == 0 ? " in 1.0" : " in 2.3")
		if (!(device in worst) || value < worst[device]) { worst[device] = value; at[device] = where }
		if (value < 100) misses++
	}
	if (!(device in order)) { order[device] = ++count; names[count] = label; keys[count] = device }
}
END {
	if (count == 0) { print "margins: no table rows were read"; exit 1 }
	print ""
	print "worst VDS - VDSAT over every condition, mV; * marks a margin under 100 mV"
	for (k = 1; k <= count; k++) {
		device = keys[k]
		printf "%6d%s  %-32s %s\n", worst[device], worst[device] < 100 ? "*" : " ", names[k], at[device]
	}
	printf "margins under 100 mV: %d of %d readings\n", misses, 2 * count * runs
}
endef
export margins_summary

.PHONY: margins

margins: $(MARGINS_INPUTS)
	@command -v ngspice > /dev/null || { echo "margins: ngspice is not on PATH"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "margins: PDK_ROOT is not set"; exit 1; }
	@rm -rf $(MARGINS_DIR)
	@$(PYTHON) -c "$$margins_decks" > $(MARGINS_DIR).list
	@xargs -P 2 -n 1 sh -c "$$margins_run" margins < $(MARGINS_DIR).list
	@for name in $$(cat $(MARGINS_DIR).list); do \
		echo; sed -n '/^margins at /,/^margins misses/p' $(MARGINS_DIR)/$$name.log; \
	done
	@awk -v runs=$$(wc -l < $(MARGINS_DIR).list) "$$margins_summary" $$(sed 's|.*|$(MARGINS_DIR)/&.log|' $(MARGINS_DIR).list)

.DEFAULT_GOAL := $(margins_default_goal)
