# Sentap build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all build demo test pytest ctrl-test signoff tables clean

all: build

# Compile the control for co-simulation
build:
	$(MAKE) --no-print-directory -C tests/ctrl cosim

# Run the typical conversion bench and print its codes
demo: build
	signoff sim signoff/tdc.toml convert --corner tt
	@grep '^conversion ' $(BUILD)/signoff/tdc.sim.convert/spec/convert/tt/post.log

# Run the project's tests, then sign-off on every configuration
test: build
	@mkdir -p $(BUILD)
	@status=0; \
	( for config in $(CONFIGS); do signoff run $$config || exit 1; done ) > $(BUILD)/signoff.log 2>&1 & signoff_pid=$$!; \
	echo "== signoff run started in the background, log in $(BUILD)/signoff.log"; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory ctrl-test || status=1; \
	wait $$signoff_pid || status=1; \
	cat $(BUILD)/signoff.log; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

ctrl-test:
	$(PYTHON) tests/ctrl/run.py
	$(MAKE) --no-print-directory -C tests/ctrl synth

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Regenerate the sizing tables
tables:
	$(PYTHON) sizing/gm_id.py
	$(PYTHON) sizing/cell_delay.py

clean:
	rm -rf $(BUILD)
