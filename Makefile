# sanecells build

PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export SANECELLS_BUILD := $(BUILD)

.PHONY: all cells setup sizing style test signoff clean

all: cells

# install the Python packages that the project imports
setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy "klayout>=0.30" pytest
	mkdir -p $(BUILD)
	touch $@

cells: setup
	$(PYTHON) -m sanecells.build

# kit fits at every corner of the neuron's limits, then the sizing tables and neuron.json
sizing: $(BUILD)/sizing/fits.json
	$(PYTHON) -m sanecells.sizing $(BUILD)/sizing

$(BUILD)/sizing/fits.json: $(BUILD)/.setup signoff/neuron.limits.toml sanecells/sizing/fits.py sanecells/sizing/ngspice.py
	$(PYTHON) -m sanecells.sizing.fits $(BUILD)/sizing --doc $(BUILD)/sizing/device_fits.rst

# style checker on every built cell; every cell is checked before the exit status is set
style: cells
	@status=0; \
	for gds in $(BUILD)/gds/*.gds; do \
		$(PYTHON) -m sanecells.style $$gds || status=1; \
	done; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q

signoff: cells
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
