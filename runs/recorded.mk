RECORDED := $(BUILD)/recorded
RECORDED_SIM := signoff sim -j 3
TABLE := python3 runs/table.py

RAIL_LOADS := 2p,5p,10p,15p,20p,30p,50p,100p,200p,500p,1n,2n,5n,10n
LEVELS := 257.5,515,772.5,1030,1545,2060,3090,4120
MODE_LEVELS := 1030,2060,3090,4120
NEGATIVE_LEVELS := -1030,-2060,-3090,-4120
ESTIMATES := d1 d2 up dn anode cathode pad vss n1 route pt nt pw
PNP_CONFIGS := whole:signoff/druvane.toml split:signoff/druvane_pnp.toml units:runs/pnp_units.toml

# signoff sim exits non-zero on a missed row as well as on a failed run, so
# the log is kept either way and table.py fails on a run without figures or
# a log short of runs; it reads a long list of figures from the run folders
SIM_EXIT := || echo "signoff sim exited non-zero, see the log"

.PHONY: recorded rail-sweep level-scan estimate-sweep pnp-units step-check second-zap crossings

recorded: rail-sweep level-scan estimate-sweep pnp-units step-check second-zap crossings

# the sweeps run the hbm deck as hbm_sweep with rail_second=0, which leaves out
# the second discharge on 5 nF; turn_on runs apart because signoff sim refuses
# a parameter that its deck does not use
rail-sweep: $(SIMULATED)
	mkdir -p $(RECORDED)
	$(RECORDED_SIM) runs/recorded.toml hbm_sweep --corner tt,ss_cold,ff_hot --at crail=$(RAIL_LOADS) \
		--at rail_second=0 --out $(RECORDED)/rail-sweep > $(RECORDED)/rail-sweep.log 2>&1 $(SIM_EXIT)
	$(RECORDED_SIM) runs/recorded.toml turn_on --corner tt,ss_cold,ff_hot --at crail=$(RAIL_LOADS) \
		--out $(RECORDED)/rail-sweep-turn-on >> $(RECORDED)/rail-sweep.log 2>&1 $(SIM_EXIT)
	$(TABLE) $(RECORDED)/rail-sweep.log hbm_sweep peak_pad_v scr_ma tail_peak_v hold_us --count 42 \
		--runs $(RECORDED)/rail-sweep
	$(TABLE) $(RECORDED)/rail-sweep.log hbm_sweep d_up_peak_ma d_up_i2t_a2us d_up_ma_per_um d_up_rise_k d_up_ma_per_cut \
		device_max_v --count 42 --runs $(RECORDED)/rail-sweep
	$(TABLE) $(RECORDED)/rail-sweep.log turn_on below_3v3_ns on_time_ns pad_1us_v --count 42

# 9 uH gives the 10 ns rise, which hbm_rise measures
level-scan: $(SIMULATED)
	mkdir -p $(RECORDED)
	$(RECORDED_SIM) runs/recorded.toml hbm_sweep --corner tt,ss_cold --at vhbm=$(LEVELS) --at lhbm=1.5u,9u \
		--at rail_second=0 --out $(RECORDED)/level-scan > $(RECORDED)/level-scan.log 2>&1 $(SIM_EXIT)
	$(RECORDED_SIM) runs/recorded.toml hbm_pd hbm_powered --corner tt,ss_cold --at vhbm=$(MODE_LEVELS) \
		--out $(RECORDED)/level-scan-modes > $(RECORDED)/level-scan-modes.log 2>&1 $(SIM_EXIT)
	$(RECORDED_SIM) runs/recorded.toml hbm_ns --corner tt,ss_cold --at vhbm=$(NEGATIVE_LEVELS) \
		--out $(RECORDED)/level-scan-ns >> $(RECORDED)/level-scan-modes.log 2>&1 $(SIM_EXIT)
	for corner in tt ss_cold; do \
		$(RECORDED_SIM) runs/recorded.toml hbm_rise --corner $$corner --at lhbm=1.5u,7.5u,9u \
			--out $(RECORDED)/level-scan-rise/$$corner >> $(RECORDED)/level-scan.log 2>&1 $(SIM_EXIT); \
	done
	$(TABLE) $(RECORDED)/level-scan.log hbm_sweep peak_pad_v ipeak_ma scr_ma release_ma tail_peak_v --count 32 \
		--runs $(RECORDED)/level-scan
	$(TABLE) $(RECORDED)/level-scan.log hbm_sweep d1_ma_per_um d1_rise_k d1_ma_per_cut d2_rise_k d_up_ma_per_um \
		d_up_rise_k device_max_v --count 32 --runs $(RECORDED)/level-scan
	for bench in hbm_pd hbm_powered; do \
		$(TABLE) $(RECORDED)/level-scan-modes.log $$bench peak_pad_mag_v d_up_peak_ma d_up_ma_per_um d_up_rise_k \
			d_up_ma_per_cut device_max_v --count 8 --runs $(RECORDED)/level-scan-modes || exit 1; \
	done
	$(TABLE) $(RECORDED)/level-scan-modes.log hbm_ns peak_pad_mag_v d_dn_peak_ma d_dn_ma_per_um d_dn_rise_k \
		d_dn_ma_per_cut device_max_v --count 8 --runs $(RECORDED)/level-scan-ns
	$(TABLE) $(RECORDED)/level-scan.log hbm_rise ipad_top rise_ns --count 6

estimate-sweep: $(SIMULATED)
	mkdir -p $(RECORDED)
	$(RECORDED_SIM) runs/recorded.toml hbm_estimates --corner ss_cold \
		--out $(RECORDED)/estimate-sweep/none > $(RECORDED)/estimate-sweep.log 2>&1 $(SIM_EXIT)
	for estimate in $(ESTIMATES); do \
		$(RECORDED_SIM) runs/recorded.toml hbm_estimates --corner ss_cold --at est_$$estimate=0.5,2 \
			--out $(RECORDED)/estimate-sweep/$$estimate >> $(RECORDED)/estimate-sweep.log 2>&1 $(SIM_EXIT); \
	done
	for scale in 0.5 2; do \
		$(RECORDED_SIM) runs/recorded.toml hbm_estimates --corner ss_cold \
			$(foreach estimate,$(ESTIMATES),--at est_$(estimate)=$$scale) \
			--out $(RECORDED)/estimate-sweep/all_$$scale >> $(RECORDED)/estimate-sweep.log 2>&1 $(SIM_EXIT); \
	done
	$(TABLE) $(RECORDED)/estimate-sweep.log hbm_estimates peak_pad_v tail_peak_v scr_ma release_ma source_end_v \
		--count 29 --runs $(RECORDED)/estimate-sweep/*

pnp-units: $(SIMULATED)
	mkdir -p $(RECORDED)
	for pair in $(PNP_CONFIGS); do \
		name=$${pair%%:*}; config=$${pair#*:}; \
		$(RECORDED_SIM) $$config hbm --corner tt,ss_cold \
			--out $(RECORDED)/pnp-units/$$name/hbm > $(RECORDED)/pnp-units-$$name.log 2>&1 $(SIM_EXIT); \
		$(RECORDED_SIM) $$config holding --corner tt,ss_cold,ff_hot --at temp=105 \
			--out $(RECORDED)/pnp-units/$$name/holding >> $(RECORDED)/pnp-units-$$name.log 2>&1 $(SIM_EXIT); \
	done
	for pair in $(PNP_CONFIGS); do \
		name=$${pair%%:*}; echo "$$name"; \
		$(TABLE) $(RECORDED)/pnp-units-$$name.log hbm peak_pad_v scr_ma release_ma tail_peak_v --count 2 \
			--runs $(RECORDED)/pnp-units/$$name/hbm || exit 1; \
		$(TABLE) $(RECORDED)/pnp-units-$$name.log holding hold_v hold_ma hold_scr_ma --count 3 || exit 1; \
	done

step-check: $(SIMULATED)
	mkdir -p $(RECORDED)
	rm -f $(RECORDED)/step-check.log
	for corner in tt ss_cold ff_hot; do \
		$(RECORDED_SIM) runs/recorded.toml hbm --corner $$corner --at tgrid=5p,2.5p \
			--out $(RECORDED)/step-check/$$corner >> $(RECORDED)/step-check.log 2>&1 $(SIM_EXIT); \
	done
	for corner in tt ss_cold ff_hot; do \
		grep "^hbm $$corner " $(RECORDED)/step-check.log > $(RECORDED)/step-check-$$corner.log; \
		$(TABLE) $(RECORDED)/step-check-$$corner.log hbm peak_pad_v scr_ma tail_peak_v --count 2 --spread \
			--runs $(RECORDED)/step-check/$$corner || exit 1; \
	done
	$(RECORDED_SIM) runs/recorded.toml hbm --corner ss_cold --at tgrid=20p,10p,1.25p \
		--out $(RECORDED)/step-check-further > $(RECORDED)/step-check-further.log 2>&1 $(SIM_EXIT)
	$(TABLE) $(RECORDED)/step-check-further.log hbm peak_pad_v scr_ma tail_peak_v --count 3 \
		--runs $(RECORDED)/step-check-further

second-zap: $(SIMULATED)
	mkdir -p $(RECORDED)
	rm -f $(RECORDED)/second-zap.log $(RECORDED)/second-zap-close.log
	for corner in ss_cold tt; do \
		$(RECORDED_SIM) runs/recorded.toml hbm_second --corner $$corner \
			--out $(RECORDED)/second-zap/$$corner >> $(RECORDED)/second-zap.log 2>&1 $(SIM_EXIT); \
		$(RECORDED_SIM) runs/recorded.toml hbm_second_close --corner $$corner --at gap=20u \
			--out $(RECORDED)/second-zap-close/$$corner >> $(RECORDED)/second-zap-close.log 2>&1 $(SIM_EXIT); \
	done
	$(TABLE) $(RECORDED)/second-zap.log hbm_second first_peak_v second_peak_v peak_rise_v first_scr_ma \
		second_scr_ma rail_v --count 2
	$(TABLE) $(RECORDED)/second-zap-close.log hbm_second_close first_peak_v second_peak_v peak_rise_v \
		rail_v --count 2

crossings: $(SIMULATED)
	mkdir -p $(RECORDED)
	$(RECORDED_SIM) runs/crossings.toml hbm hbm_ns hbm_pd hbm_powered turn_on holding power_up pad_cap latchup \
		--samples 0 \
		--out $(RECORDED)/crossings > $(RECORDED)/crossings.log 2>&1 $(SIM_EXIT)
	$(TABLE) $(RECORDED)/crossings.log hbm peak_pad_v scr_ma hold_us device_max_v --count 6 --runs $(RECORDED)/crossings
	for bench in hbm_ns hbm_pd hbm_powered; do \
		$(TABLE) $(RECORDED)/crossings.log $$bench peak_pad_mag_v device_max_v --count 6 \
			--runs $(RECORDED)/crossings || exit 1; \
	done
	$(TABLE) $(RECORDED)/crossings.log turn_on below_3v3_ns on_time_ns pad_1us_v --count 6
	$(TABLE) $(RECORDED)/crossings.log holding hold_v hold_ma --count 6
	$(TABLE) $(RECORDED)/crossings.log power_up trigger_ua scr_ma --count 6
	$(TABLE) $(RECORDED)/crossings.log pad_cap cap_ff --count 6
	$(TABLE) $(RECORDED)/crossings.log latchup scr_ma --count 6
	grep '^row ' $(RECORDED)/crossings.log
