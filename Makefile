# ==============================================================================
# Makefile    Hoonel build, tests and main run
# ==============================================================================

PYTHON ?= python3
CONFIG := signoff/hoonel.toml

.PHONY: all test run signoff clean help
all: ctrl layout

include mk/*.mk

# measurement and tester code
test: all rules
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner
run: all
	@echo "make run: trim search, then a 160 ms whole-circuit transient at tt (about 10 minutes on one core)"
	signoff sim $(CONFIG) func --corner tt --samples 0

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; done

clean:
	rm -rf build

help:
	@echo "make          controller netlist and drawn core (build/)"
	@echo "make test     builds, runs the layout rule check and the tester tests"
	@echo "make run      whole-circuit transient with tone and interferer at tt"
	@echo "make flow     controller through the stock OpenROAD flow (build/flow)"
	@echo "make signoff  every configuration in signoff/"
	@echo "make crossings  each block's shortest bench at the crossing corners (outside CI)"
	@echo "make model-long  model linearity and 32 s spectrum at tt (outside CI, doc/model.rst)"
	@echo "make startup-order  start-up with iref before, with, 10 ms after vdd and absent at tt (outside CI)"
	@echo "make plots    datasheet plots in doc/plots from a sign-off run (PLOTS_RUN, PLOTS_NAME)"
	@echo "make results  results tables of the datasheet and README from that run"
	@echo "make noise-breakdown  folded output noise by device and cause at tt and fast_hot"
	@echo "make clean    removes build/"

# crossing corners, outside CI; their results are recorded in doc/crossings.rst
.PHONY: crossings
crossings: all
	bash crossings/run.sh
