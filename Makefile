# EMELD: build, tests and sign-off.
#   make check   the project's whole test: builds from source, runs the tests, then `signoff run`
#                on every configuration in signoff/ and prints the pending list (what .ci/run calls)
#   make main    the main job: the whole-circuit load step at typical, with a plot of VOUT and code
#   make tables  the gm/ID and delay tables in doc/tables (generated, with their generator)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test pytest main tables signoff

all: rtl

# ---- controller RTL (see the rtl rules below)

# ---- tests of the project's own code
pytest:
	$(PYTHON) -m pytest -q tests

test: rtl pytest rtl-test

# ---- sign-off: every configuration, whole; fails on FAIL or ERROR
signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

main: rtl
	signoff sim signoff/emeld.toml load_step --corner typical
	$(PYTHON) tools/plot_load_step.py build/signoff/emeld.sim.load_step/spec/load_step/typical doc/load_step_typical.png

tables:
	$(PYTHON) tools/gmid_tables.py doc/tables
