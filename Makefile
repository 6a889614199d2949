# ikastack

PYTHON ?= python3
CONFIG := signoff/ikastack.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all test signoff sim trim crossings clean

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

# Production trim on the transistors, every corner unless one is given, for example: make trim CORNER=ss_cold
SAMPLES ?= 10
trim:
	$(PYTHON) -m trim.bench $(if $(filter file,$(origin CORNER)),,--corner $(CORNER)) --samples $(SAMPLES)

clean:
	rm -rf build
