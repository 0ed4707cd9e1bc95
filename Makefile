BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find spotbiaslib -name '*.py')
# the working tree comes first, also in a copy that signoff plants a fault in
export PYTHONPATH := $(CURDIR)

.PHONY: all cells check check-rings test signoff clean

all: cells

# python environment: the kit-free packages of pyproject.toml, reusing what the system has
$(VENV)/done: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

cells: $(BUILD)/cells.done

# built views are cleared first, so that a renamed cell leaves no stale record behind
$(BUILD)/cells.done: $(VENV)/done $(SOURCES)
	rm -rf $(BUILD)/gds $(BUILD)/spice $(BUILD)/rings
	$(PYTHON) -m spotbiaslib.cells $(BUILD)
	touch $@

check-rings: cells
	$(PYTHON) -m spotbiaslib.checks.rings $(BUILD)/rings/*.json

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/primitives.toml

check: test check-rings signoff

clean:
	rm -rf $(BUILD)
