# dumsd2 build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/bootswitch.toml signoff/integrator1.toml signoff/dumsd2.toml)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_SCRIPTS := layout/draw.py layout/bootswitch.py
SWEEPS := $(wildcard sweeps/*.toml)
SWEEP_JOBS ?= 2

.PHONY: all build layout sim test pytest signoff plots layout-plots rtl-check flow dcsweep crossings powerup seeds commonmode clean

all: build

# draw the layouts, check the configurations and the measurement code
build: layout
	@for config in $(CONFIGS) $(SWEEPS); do signoff validate $$config || exit 1; done
	$(PYTHON) -m compileall -q python

# draw the layouts with the kit's PCells
layout: build/layout/bootswitch.gds build/layout/integrator1.gds

build/layout/bootswitch.gds: $(LAYOUT_SCRIPTS)
	klayout -zz -r layout/bootswitch.py

build/layout/integrator1.gds: $(LAYOUT_SCRIPTS) layout/integrator1.py
	klayout -zz -r layout/integrator1.py

# simulate the modulator at typical: bitstream density and sine fit
sim: build
	signoff sim signoff/dumsd2.toml sine --corner typical

pytest: build
	$(PYTHON) -m pytest -v tests

# judge every configuration whole
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# run the decimator's Icarus bench and reset test
rtl-check: build
	signoff sim signoff/dumsd2.toml decimator --out build/decimator

# take the decimator through the stock ihp-sg13g2 flow and time it
flow: build
	signoff sim signoff/dumsd2.toml flow --out build/flow

# Run a sweep outside CI and write its page under doc/ whatever the verdict, then return the
# verdict. The commit is taken before the run, so the page names the tree that was simulated.
sweep = commit=$$(git describe --always --dirty); status=0; \
	signoff run sweeps/$(1).toml $(2) -j $(SWEEP_JOBS) --out build/sweeps/$(1) || status=$$?; \
	$(PYTHON) python/sweeptable.py $(1) build/sweeps/$(1) --commit $$commit || exit 1; exit $$status

# whole-modulator DC inputs and overload (several CPU-hours)
dcsweep: build
	$(call sweep,dcsweep,)

# each block's shortest bench at the crossings of the specification's ranges
crossings: build
	$(call sweep,crossings,)

# supply ramps of 10 us and 1 ms with the clock running, at the corners and crossings
powerup: build
	$(call sweep,powerup,)

# psrr on seeds 10001 to 10016, beside the eight that CI uses
seeds: build
	$(call sweep,seeds,--seed 1)

# the model with OTA1's lowest gain over the input common-mode range
commonmode: build
	$(call sweep,commonmode,)

# regenerate the datasheet plots of doc/ (doc/dcsweep.csv comes from make dcsweep)
plots: build
	signoff sim signoff/dumsd2.toml ron --corner slow_cold --out build/plots/ron
	signoff sim signoff/dumsd2.toml ota --corner typical --out build/plots/ota
	$(PYTHON) python/plots.py --ron build/plots/ron --ota build/plots/ota --dcsweep doc/dcsweep.csv --model build/plots/model --doc doc

# regenerate the layout pictures of doc/
layout-plots: layout
	$(PYTHON) python/layoutplot.py build/layout/bootswitch.gds doc/layout_bootswitch.png --width 600
	$(PYTHON) python/layoutplot.py build/layout/integrator1.gds doc/layout_integrator1.png

clean:
	rm -rf build
