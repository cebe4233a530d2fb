# sanecells build

PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export SANECELLS_BUILD := $(BUILD)

.PHONY: all cells setup style test signoff clean

all: cells

# install the Python packages that the project imports
setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy "klayout>=0.30" pytest
	mkdir -p $(BUILD)
	touch $@

cells: setup
	$(PYTHON) -m sanecells.build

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
