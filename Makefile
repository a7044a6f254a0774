# dumsd2 build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test pytest signoff plots clean

all: build

# check the configurations and the measurement code
build:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done
	$(PYTHON) -m compileall -q python

# simulate the modulator at typical: bitstream density and sine fit
sim: build
	signoff sim signoff/dumsd2.toml sine --corner typical

pytest: build
	$(PYTHON) -m pytest -v tests

# judge every configuration whole
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# regenerate the datasheet plot of doc/
plots: build
	signoff sim signoff/dumsd2.toml ron --corner slow_cold --out build/plots_ron
	$(PYTHON) python/plots.py build/plots_ron/spec/ron/slow_cold/ron.raw doc

clean:
	rm -rf build
