# ==============================================================================
# Makefile    Hoonel build, tests and main run
# ==============================================================================

PYTHON ?= python3
CONFIG := signoff/hoonel.toml

.PHONY: all test run signoff clean
all: ctrl

include mk/*.mk

# measurement and tester code
test: all
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner
run: all
	signoff sim $(CONFIG) func --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
