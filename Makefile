BUILD := build
OSDI := $(BUILD)/druvane_scr.osdi
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test unit model-test hbm signoff pnp-run spread-sweep clean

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

pnp-run: $(OSDI)
	python3 doc/runs/run_pnp.py

spread-sweep: $(OSDI)
	python3 doc/runs/run_spread.py

clean:
	rm -rf $(BUILD)
