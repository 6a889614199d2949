# ikastack

PYTHON ?= python3
CONFIG := signoff/ikastack.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all test signoff sim trim crossings layout clean

all: test signoff

# Unit tests of the measurements and the trim procedure
test:
	$(PYTHON) -m pytest -q tests

# Full sign-off run
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# One bench at one corner, for example: make sim BENCH=rf CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Production trim on the transistors
trim:
	$(PYTHON) -m trim.bench --corner $(CORNER)

# Drawn core: build/gds/pa_core.gds from the kit's PCells, with the Python that has the klayout module
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pa_core.py

clean:
	rm -rf build
