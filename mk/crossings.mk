# Corner crossings of the block benches

CROSSINGS_CONFIG := benches/blocks.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_RECORD := doc/crossings.rst
CROSSINGS_CORNERS := ss ff_low_supply ss_passives_low ff_passives_high

# Blocks with their benches, and the whole circuit with its pump bench, as block:bench:deck
CROSSINGS_BLOCKS := bulk_booster:booster:benches/blocks/booster.sp \
	power_good:detector:benches/detector.sp \
	power_good:power_good:benches/blocks/power_good.sp \
	pump_core:core:benches/core.sp \
	pump_core:ceiling:benches/blocks/ceiling.sp \
	supervisor:supervisor:benches/blocks/supervisor.sp \
	clock_driver:clock_driver:benches/blocks/clock_driver.sp \
	boapump:pump:benches/pump.sp

crossings_field = $(word $(2),$(subst :, ,$(1)))
CROSSINGS_BENCHES := $(foreach block,$(CROSSINGS_BLOCKS),$(if $(wildcard $(call crossings_field,$(block),3)),$(call crossings_field,$(block),2)))
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_DIR)/$(bench)_$(corner).status))

.PHONY: crossings crossings-runs

# Run every bench at every crossing, two runs at a time, and write the record
# The target refuses to run in CI, which keeps its time for the sign-off.
crossings:
	@if [ -n "$$CI" ]; then echo "crossings: not run in CI"; exit 1; fi
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	$(MAKE) --no-print-directory -j2 crossings-runs
	tclsh scripts/crossings.tcl -config $(CROSSINGS_CONFIG) -runs $(CROSSINGS_DIR) -record $(CROSSINGS_RECORD) \
		-date "$$(date -u +%Y-%m-%d)" -target "make crossings" -corners "$(CROSSINGS_CORNERS)" -blocks "$(CROSSINGS_BLOCKS)"

crossings-runs: $(CROSSINGS_RUNS)

# Run one bench at one corner, keeping its output and exit status
# A run that fails still writes its status, so that the record shows it.
define crossings_run
$(CROSSINGS_DIR)/$(1)_$(2).status:
	@echo "crossings: running $(1) at $(2)"
	@$$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(1) --corner $(2) --out $(CROSSINGS_DIR)/$(1)_$(2) \
		> $(CROSSINGS_DIR)/$(1)_$(2).out 2>&1; echo $$$$? > $$@
	@echo "crossings: $(1) at $(2) ended with status $$$$(cat $$@)"
endef
$(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(eval $(call crossings_run,$(bench),$(corner)))))
