# sanecells build

PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard sanecells/*.py sanecells/*/*.py)

export SANECELLS_BUILD := $(BUILD)

.PHONY: all cells setup sizing schematic netlist neuron extract style test signoff clean

all: cells netlist neuron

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

$(BUILD)/sizing/fits.json: $(BUILD)/.setup signoff/neuron.limits.toml sanecells/sizing/fits.py \
		sanecells/sizing/ngspice.py sanecells/sizing/__init__.py sanecells/kit.py sanecells/rules.py
	$(PYTHON) -m sanecells.sizing.fits $(BUILD)/sizing --doc $(BUILD)/sizing/device_fits.rst

# rewrite the xschem views of the neuron from the sizing
schematic: sizing
	$(PYTHON) -m sanecells.views.schematic $(BUILD)/sizing/neuron.json xschem

# netlist the neuron with the kit's xschemrc; xschem keeps a user folder under HOME,
# so it gets one inside the build folder, and its TCP listener is switched off
netlist: $(BUILD)/spice/neuron.spice

$(BUILD)/spice/neuron.spice: $(wildcard xschem/*.sch xschem/*.sym)
	@command -v $(XSCHEM) >/dev/null || { echo "xschem is missing: it netlists the neuron schematic" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT to the kit's root" >&2; exit 1; }
	mkdir -p $(BUILD)/spice $(BUILD)/xschem-home
	rm -f $@
	cd xschem && HOME=$(abspath $(BUILD))/xschem-home $(XSCHEM) --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set bespice_listen_port {}' -n -s -q -x -r \
		-o $(abspath $(BUILD))/spice -N neuron.spice neuron.sch
	test -s $@

# the sizing draws its rows with the layout's code, so every module of the package is a prerequisite
$(BUILD)/sizing/neuron.json: $(BUILD)/sizing/fits.json $(SOURCES)
	$(PYTHON) -m sanecells.sizing $(BUILD)/sizing

# neuron layout from the sizing, after its floorplan printout
neuron: $(BUILD)/sizing/neuron.json
	$(PYTHON) -m sanecells.blocks.neuron --floorplan $(BUILD)/doc/neuron_floorplan.txt

# Magic's RC netlist of the neuron through signoff, with every net whose RC stays under 1 ns
# merged into one node, because the meshes of the tap rings and wells slow ngspice about ninety-fold
extract: neuron netlist
	$(SIGNOFF) extract signoff/neuron.toml neuron -D reduced=
	$(PYTHON) -m sanecells.reduce build/extracted/neuron.spice build/extracted/neuron_reduced.spice

# style checker on every built cell; every cell is checked before the exit status is set
style: cells neuron
	@status=0; \
	for gds in $(BUILD)/gds/*.gds; do \
		$(PYTHON) -m sanecells.style $$gds || status=1; \
	done; \
	exit $$status

# the tests read the library cells, the sizing and the neuron netlist from build/
test: setup cells $(BUILD)/sizing/neuron.json $(BUILD)/spice/neuron.spice
	$(PYTHON) -m pytest -q

signoff: cells netlist neuron extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
