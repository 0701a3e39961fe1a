# Sentap build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all build cosim model demo test pytest ctrl-test ctrl-flow signoff crossed converge tables layout clean

all: build

# Compile the control for co-simulation and the model, route the control and draw the core
build: layout ctrl-flow cosim model

cosim:
	$(MAKE) --no-print-directory -C tests/ctrl cosim

model:
	$(MAKE) --no-print-directory -C tests/model

# Route the control and time it at its corners
ctrl-flow: $(BUILD)/flow/ctrl_timing.txt

$(BUILD)/flow/ctrl_timing.txt: rtl/tdc_ctrl.sv $(wildcard flow/*) scripts/ctrl_flow.py
	$(PYTHON) flow/run.py

# Run the typical conversion bench and print its codes
demo: build
	signoff sim signoff/tdc.toml convert --corner tt
	@grep '^conversion ' $(BUILD)/signoff/tdc.sim.convert/spec/convert/tt/post.log

# Run the project's tests and sign-off on every configuration
# The converter's configuration takes all eight cores, and the drawn blocks' configurations, which
# are short, run beside it one at a time.
test: build
	@mkdir -p $(BUILD)
	@status=0; \
	signoff run -j 8 signoff/tdc.toml > $(BUILD)/signoff-tdc.log 2>&1 & tdc_pid=$$!; \
	( failed=0; for config in $(filter-out signoff/tdc.toml,$(CONFIGS)); do signoff run -j 1 $$config || failed=1; done; exit $$failed ) > $(BUILD)/signoff-blocks.log 2>&1 & blocks_pid=$$!; \
	echo "== signoff runs started in the background, logs in $(BUILD)/signoff-*.log"; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory ctrl-test || status=1; \
	wait $$blocks_pid || status=1; \
	wait $$tdc_pid || status=1; \
	cat $(BUILD)/signoff-blocks.log $(BUILD)/signoff-tdc.log; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

ctrl-test:
	$(PYTHON) tests/ctrl/run.py
	$(MAKE) --no-print-directory -C tests/ctrl synth

signoff: build
	failed=0; for config in $(CONFIGS); do signoff run $$config || failed=1; done; exit $$failed

# Run each block's shortest bench at the crossed corners, outside CI
crossed: build
	signoff run corners/crossed.toml

# Run dll_lock at a converged step and at half of it, outside CI
converge: layout
	signoff run -j 6 corners/converge.toml

# Regenerate the sizing tables
tables:
	$(PYTHON) sizing/gm_id.py
	$(PYTHON) sizing/cell_delay.py

# Draw the core blocks' layouts
layout:
	$(PYTHON) layout/draw.py --out $(BUILD)/layout

clean:
	rm -rf $(BUILD)
