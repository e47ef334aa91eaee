BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := $(BUILD)/gds/integ1.gds
EXTRACTED := $(BUILD)/extracted/integ1_reduced.spice

CROSSINGS := crossings/biome_cascade_crossings.toml
CROSSING_JOBS ?= 2

.PHONY: all setup test signoff top crossings layout clean

all: $(BUILD)/combiner.vvp $(GDS) $(EXTRACTED)

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd out=$@

# The benches simulate Magic's extraction with each transistor's fingers merged into one
# device, which holds every wiring capacitor and a fifth of the PSP instances.
$(BUILD)/extracted/%_reduced.spice: $(BUILD)/gds/%.gds layout/reduce_extracted.py layout/extract.toml
	signoff extract layout/extract.toml $*
	python3 layout/reduce_extracted.py $(BUILD)/extracted/$*.spice $@

$(BUILD)/combiner.vvp: rtl/combiner.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -q
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q make rsync
	python3 -m pip install --no-cache-dir -q -r requirements.txt

test: all
	python3 -m pytest -q tests
	$(MAKE) signoff

# The run times are printed after each configuration, pass or fail.
signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; status=$$?; \
		python3 .ci/bench_times.py $(BUILD)/signoff/$$(basename $$config .toml); \
		[ $$status -eq 0 ] || exit 1; \
	done

top: all
	signoff sim signoff/biome_cascade.toml top_dc --corner tt

# Outside CI: the block benches at every crossing corner, some hours of CPU. Only the spec check
# runs, since this configuration holds no locked limits, and doc/crossings.md is written from
# the run whether or not its rows pass.
crossings: all
	@signoff run $(CROSSINGS) --only spec -j $(CROSSING_JOBS); status=$$?; \
	python3 .ci/bench_times.py $(BUILD)/signoff/$$(basename $(CROSSINGS) .toml); \
	python3 doc/crossings_table.py --config $(CROSSINGS) --command "make crossings" || exit 1; \
	exit $$status

clean:
	rm -rf $(BUILD)
