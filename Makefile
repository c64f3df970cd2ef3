BUILD := build
OSDI := $(BUILD)/druvane_scr.osdi
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test unit model-test hbm signoff results plots clean

all: build

build: $(OSDI)

$(OSDI): models/druvane_scr.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

unit:
	python3 -m pytest -q tests

model-test: $(OSDI)
	python3 tests/scr/run.py $(OSDI) $(BUILD)/model_test

test: build unit model-test
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

hbm: $(OSDI)
	signoff sim signoff/druvane.toml hbm --corner tt

signoff: $(OSDI)
	signoff run signoff/druvane.toml

include runs/recorded.mk

# after signoff run on both configurations
results:
	python3 doc/results.py README.md doc/datasheet.md

plots: $(OSDI)
	signoff sim signoff/druvane.toml hbm --corner tt --out $(BUILD)/plots/hbm
	signoff sim signoff/druvane_pnp.toml hbm --corner tt --out $(BUILD)/plots/hbm_pnp
	signoff sim signoff/druvane.toml turn_on --corner tt --out $(BUILD)/plots/turn_on
	python3 doc/plots/plot.py $(BUILD)/plots doc/plots

clean:
	rm -rf $(BUILD)
