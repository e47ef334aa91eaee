BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := $(BUILD)/gds/integ1.gds

.PHONY: all setup test signoff top layout clean

all: $(BUILD)/combiner.vvp $(GDS)

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd out=$@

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

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

top: all
	signoff sim signoff/biome_cascade.toml top_dc --corner tt

clean:
	rm -rf $(BUILD)
