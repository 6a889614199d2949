# ikastack

PYTHON ?= python3
CONFIG := signoff/ikastack.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all test signoff sim trim two_tone mismatch protect protect_threshold input_rise crossings variants layout clean

all: test signoff

# Unit tests of the measurements and the trim procedure
test:
	$(PYTHON) -m pytest -q --durations=10 tests

# Full sign-off run; the rows simulate the extracted core
signoff: layout
	signoff run $(CONFIG) -j $(JOBS)

# One bench at one corner, for example: make sim BENCH=rf CORNER=ss_hot
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Production trim, every corner unless one is given, on the transistors or on the
# envelope model, for example: make trim CORNER=ss_cold TARGET=model
SAMPLES ?= 10
TARGET ?= transistors
trim:
	$(PYTHON) -m trim.bench --target $(TARGET) --jobs $(JOBS) $(if $(filter file,$(origin CORNER)),,--corner $(CORNER)) --samples $(SAMPLES)

# Transistor two-tone run at tt beside the model's IMD3, recorded in runs/two_tone.md
two_tone: layout
	$(PYTHON) bench/two_tone_record.py --jobs $(JOBS)

# The top of the power sweep into a 3:1 VSWR at eight phases, at ff_cold,
# ff_hot_high and tt, on the extracted core, recorded in runs/mismatch.md
mismatch: layout
	$(PYTHON) bench/mismatch_record.py --jobs $(JOBS)

# Load protection loop on the extracted core, recorded in runs/protect.md: the
# source step into 3:1 at 0, 135, 270 and 315 deg, and the load step and enable
# at 0 deg, each at ff_cold, ss_hot and tt
protect: layout
	$(PYTHON) bench/protect_record.py --jobs $(JOBS) --phase 0 --phase 135 --phase 270 --phase 315

# Protection trip, open loop, over the four corners and ff, 2.2 V, 85 C, with
# ten mismatch samples each, recorded in runs/protect_threshold.md
protect_threshold:
	$(PYTHON) bench/protect_threshold_record.py --jobs $(JOBS)

# A single rise of the RF input from -25 to 0 dBm available in 500 ns at
# ff_cold, at its time step and at half of it, recorded in runs/input_rise.md
input_rise: layout
	$(PYTHON) bench/variants.py input_rise --config bench/input_rise.toml --corner ff_cold --parameter time_step --values 27p,13.5p --figures lv_vmax_v,settled_lv_v,pout_dbm --jobs $(JOBS) --record runs/input_rise.md --title "A 500 ns rise of the input at ff_cold"

# Each block's shortest bench at the crossings of the specification's ranges,
# recorded under runs/crossings with its verdict, failures too
CROSSINGS := ff_hot_low ff_hot_high ss_cold_high ff_cold_wcs ss_hot_bcs
CROSSING_BENCHES := startup headroom sp function
crossings: layout
	mkdir -p runs/crossings
	for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  if signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1; \
	  then verdict="every bench ran"; else verdict="a bench failed to run, see the log"; fi; \
	  { echo "# Crossing $$corner"; echo; \
	    echo "Written by \`make crossings\` from \`signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner\` ($$verdict), at commit $$(git rev-parse --short HEAD). The runs simulated the extracted pa_core with the driver and the bias as schematics; signoff says \"on the schematic\" because two of the three cells are schematics."; echo; \
	    cat build/crossings/$$corner/spec/table.md 2>/dev/null || echo "No table was written."; echo; \
	    grep -h '^row ' build/crossings.$$corner.log || true; } > runs/crossings/$$corner.md; \
	done

# Figures against the time step and the step length, each variant a copy of
# the deck that signoff sim writes, recorded under runs/ (failures too)
RF_FIGURES := p1db_dbm,pae_pct,gain_ss_db,h2_dbc,ampm_deg,lv_vmax_v,hv_gate_vmax_v,hv_drain_vmax_v,pout_max_dbm
variants: layout
	-$(PYTHON) bench/variants.py rf --corner ff_cold --parameter time_step --values 27p,13.5p,6.75p --figures $(RF_FIGURES) --jobs $(JOBS) --record runs/time_step_rf_ff_cold.md --title "rf at ff_cold against its time step"
	-$(PYTHON) bench/variants.py function --corner tt --parameter time_step --values 36p,18p --figures pout_dbm,pout_early_dbm,turn_on_us,idd_enabled_ma --jobs $(JOBS) --record runs/time_step_function_tt.md --title "function at tt against its time step"
	-$(PYTHON) bench/variants.py rf --corner ss_hot --parameter step_time --values 0.2u,0.4u --figures $(RF_FIGURES) --jobs $(JOBS) --record runs/step_time_rf_ss_hot.md --title "rf at ss_hot with its steps doubled"
	-$(PYTHON) bench/variants.py function --corner ff_cold --parameter time_step --values 36p,54p,27p --figures pout_dbm,pout_early_dbm,turn_on_us,idd_enabled_ma --jobs $(JOBS) --record runs/time_step_function_ff_cold.md --title "function at ff_cold against its time step"
	-$(PYTHON) bench/variants.py model --corner ff_cold --parameter time_step --values 54p,27p --figures p1db_error_db,imd3_dbc,transistor_p1db_dbm,model_p1db_dbm,transistor_gain_ss_db,transistor_pae_pct,trim_code --jobs $(JOBS) --record runs/time_step_model_ff_cold.md --title "model at ff_cold against its time step"
	-$(PYTHON) bench/mismatch_record.py --corner ff_cold --phase 90 --phase 135 --time-step 6.75p --jobs $(JOBS) --folder build/mismatch_half --record runs/time_step_mismatch_protected_ff_cold.md
	-$(PYTHON) bench/protect_record.py --corner tt --corner ff_cold --phase 135 --time-step 27p --jobs $(JOBS) --folder build/protect_half --record runs/time_step_protect.md
	-$(PYTHON) bench/variants.py headroom --corner ss_cold --parameter sweep_step --values 25m,10m,5m --figures feed_headroom_min_v,headroom_iref_v,headroom_idrv_v,headroom_dac_v0,headroom_dac_v31,stack_ma_at_0v8 --jobs $(JOBS) --record runs/sweep_step_headroom_ss_cold.md --title "headroom at ss_cold against its sweep step"

# Drawn core: build/gds/pa_core.gds from the kit's PCells, with the Python that has the klayout module
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pa_core.py

clean:
	rm -rf build
