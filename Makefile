BUILD := build
OSDI := $(BUILD)/druvane_scr.osdi
GDS := $(BUILD)/gds/druvane_core.gds
NETLIST := $(BUILD)/extracted/druvane_core_sim.spice
HRHC_NETLIST := $(BUILD)/extracted/druvane_core_hrhc_sim.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# what a simulation of signoff/druvane.toml reads: the model and the core's netlist
SIMULATED := $(OSDI) $(NETLIST)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build gds test unit model-test hbm model signoff results plots layout-plot clean

all: build

build: $(OSDI) $(GDS) $(NETLIST) $(HRHC_NETLIST)

$(OSDI): models/druvane_scr.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

$(GDS): layout/druvane_core.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/druvane_core.tcl </dev/null
	test -s $@

gds: $(GDS)

# Magic's netlist through sign-off's own extraction, then rs_int=0 on the diodes
$(NETLIST): $(GDS) layout/sim_netlist.py $(wildcard cells/*.spice)
	signoff extract signoff/druvane_core.toml druvane_core
	python3 layout/sim_netlist.py $(BUILD)/extracted/druvane_core.spice $@

# the same GDS in Magic's high-capacitance style, for the pad_cap_hrhc row
$(HRHC_NETLIST): $(GDS) layout/extract_hrhc.tcl layout/sim_netlist.py cells/druvane_core.spice
	mkdir -p $(BUILD)/extracted/hrhc
	cd $(BUILD)/extracted/hrhc && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract_hrhc.tcl </dev/null
	python3 layout/sim_netlist.py $(BUILD)/extracted/hrhc/druvane_core.spice $@

unit:
	python3 -m pytest -q tests

model-test: $(OSDI)
	python3 tests/scr/run.py $(OSDI) $(BUILD)/model_test

test: build unit model-test
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

hbm: $(SIMULATED)
	signoff sim signoff/druvane.toml hbm --corner tt

# the real-number model, characterised and held to the transistors at tt
model: $(SIMULATED)
	signoff sim signoff/druvane.toml model --corner tt

signoff: $(SIMULATED)
	signoff run signoff/druvane.toml

include runs/recorded.mk

# after signoff run on both configurations
results:
	python3 doc/results.py README.md doc/datasheet.md

# the rail-load plot reads the recorded sweep (make rail-sweep)
plots: $(SIMULATED)
	test -s $(RECORDED)/rail-sweep.log || { echo "plots: run make rail-sweep first"; exit 1; }
	signoff sim signoff/druvane.toml hbm --corner tt --out $(BUILD)/plots/hbm
	signoff sim signoff/druvane_pnp.toml hbm --corner tt --out $(BUILD)/plots/hbm_pnp
	signoff sim signoff/druvane.toml turn_on --corner tt --out $(BUILD)/plots/turn_on
	signoff sim signoff/druvane.toml model --corner tt --out $(BUILD)/plots/model
	python3 doc/plots/plot.py $(BUILD)/plots $(RECORDED)/rail-sweep.log doc/plots

layout-plot: $(GDS)
	$(PYTHON_EXE) doc/plots/layout.py $(GDS) druvane_core doc/plots/layout.png 1400 150
	$(PYTHON_EXE) doc/plots/layout.py $(GDS) druvane_core doc/plots/layout_active.png 1100 230 -2,-3,294,55

clean:
	rm -rf $(BUILD)
