PYTHON ?= python3
BUILD := build
SOURCES := $(shell find spotbiaslib -name '*.py')

.PHONY: all cells check check-rings test signoff clean

all: cells

cells: $(BUILD)/cells.done

$(BUILD)/cells.done: $(SOURCES)
	$(PYTHON) -m spotbiaslib.cells $(BUILD)
	touch $@

check-rings: cells
	$(PYTHON) -m spotbiaslib.checks.rings $(BUILD)/rings/*.json

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/primitives.toml

check: test check-rings signoff

clean:
	rm -rf $(BUILD)
