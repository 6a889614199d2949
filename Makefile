# ikastack

PYTHON ?= python3
CONFIG := signoff/ikastack.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all test signoff sim trim two_tone crossings layout clean

all: test signoff

# Unit tests of the measurements and the trim procedure
test:
	$(PYTHON) -m pytest -q tests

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
	    echo "Written by \`make crossings\` from \`signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner\` ($$verdict), at commit $$(git rev-parse --short HEAD)."; echo; \
	    cat build/crossings/$$corner/spec/table.md 2>/dev/null || echo "No table was written."; echo; \
	    grep -h '^row ' build/crossings.$$corner.log || true; } > runs/crossings/$$corner.md; \
	done

# Drawn core: build/gds/pa_core.gds from the kit's PCells, with the Python that has the klayout module
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pa_core.py

clean:
	rm -rf build
