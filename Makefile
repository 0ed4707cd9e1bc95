BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find spotbiaslib -name '*.py')
# the working tree comes first, also in a copy that signoff plants a fault in
export PYTHONPATH := $(CURDIR)

.PHONY: all cells stages check check-rings test signoff agreement clean flip-study discharge-study

all: cells stages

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

# pump stages: schematics, netlists and decks from the sizing module
stages: $(BUILD)/stages.done

$(BUILD)/stages.done: $(BUILD)/cells.done
	$(PYTHON) -m spotbiaslib.sizing write $(BUILD)
	$(PYTHON) -m spotbiaslib.blocks $(BUILD)
	touch $@

check-rings: cells stages
	$(PYTHON) -m spotbiaslib.checks.rings $(BUILD)/rings/*.json

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff

# the sizing relations against the chain testbench, from the values the signoff run left
agreement: $(VENV)/done
	$(PYTHON) -m pytest -q tests/after_signoff

signoff: cells stages
	signoff run signoff/primitives.toml
	signoff run signoff/stages.toml

check: test check-rings signoff
	$(MAKE) agreement

# flip study: the chain testbenches give the final values, then every case at each corner,
# the corners side by side in their own run folders
FLIP_CORNERS := tt ss_cold ff_hot
FLIP_CASES := $(basename $(notdir $(wildcard benches/flip/*.sp)))

flip-study: all
	rm -rf $(BUILD)/flip
	for corner in $(FLIP_CORNERS); do \
	  signoff sim signoff/stages.toml chain_pos --corner $$corner > /dev/null && \
	  signoff sim signoff/stages.toml chain_neg --corner $$corner > /dev/null && \
	  $(PYTHON) -m spotbiaslib.study reference $$corner || exit 1; \
	done
	$(MAKE) $(addprefix flip-,$(FLIP_CORNERS))
	$(PYTHON) -m spotbiaslib.study report $(BUILD)/flip

flip-%:
	mkdir -p $(BUILD)/flip/$*
	for case in $(FLIP_CASES); do \
	  /usr/bin/time -f "$$case $* %e s" -a -o $(BUILD)/flip/$*/times.txt \
	    signoff sim signoff/flip.toml $$case --corner $* -D run=$* > $(BUILD)/flip/$*/$$case.txt 2>&1; \
	  cp -r $(BUILD)/signoff/flip-$*.sim.$$case/spec/$$case/$*/post.log $(BUILD)/flip/$*/$$case.post.log; \
	done

# discharge study: the network of spotbiaslib.sizing.discharge written into the cells that
# signoff extracts for the positive cold start testbench, every case at three corners
DISCHARGE_JOBS ?= 2

discharge-study: all
	mkdir -p $(BUILD)/discharge
	signoff sim signoff/stages.toml cold_pos --corner tt > $(BUILD)/discharge-cells.log 2>&1
	$(PYTHON) -m spotbiaslib.study.discharge all --jobs $(DISCHARGE_JOBS) --table doc/discharge_study.rst \
	  --cells $(BUILD)/signoff/stages.sim.cold_pos/spec/cold_pos/tt/cells.spice \
	  | tee $(BUILD)/discharge/report.txt

clean:
	rm -rf $(BUILD)
