# EMELD: build, tests and sign-off.
#   make check   the project's whole test: builds from source, runs the tests, then `signoff run`
#                on every configuration in signoff/ and prints the pending list (what .ci/run calls)
#   make main    the main job: the whole-circuit load step at typical, with a plot of VOUT and code
#   make tables  the gm/ID and delay tables in doc/tables (generated, with their generator)
# The Python packages live in a virtual environment that make builds on first use (a Debian system
# Python refuses pip install); its bin/ goes first on PATH, so the benches' post scripts use it too.
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test pytest main tables signoff design venv robust crossed crossed-load

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q numpy pytest matplotlib
	@touch $@

all: rtl

# ---- controller RTL
#   make rtl       compiles what d_cosim loads: build/rtl/emeld_ctrl.vvp (emeld_ctrl_cosim on top)
#   make rtl-test  runs the Icarus benches in tests/rtl: the rules one decision at a time
#                  (tb_ctrl_smoke) and the loop on a behavioural plant (tb_ctrl_loop); exits non-zero
#                  on a failure
.PHONY: rtl rtl-test
IVERILOG ?= iverilog
VVP ?= vvp
RTL_SRC := rtl/emeld_ctrl.sv

rtl: build/rtl/emeld_ctrl.vvp

build/rtl/emeld_ctrl.vvp: $(RTL_SRC) rtl/emeld_ctrl_cosim.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s emeld_ctrl_cosim -o $@ $^

build/rtl/tb_ctrl_smoke.vvp: $(RTL_SRC) tests/rtl/tb_ctrl_smoke.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_ctrl_smoke -o $@ $^

build/rtl/tb_ctrl_loop.vvp: $(RTL_SRC) tests/rtl/tb_ctrl_loop.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_ctrl_loop -o $@ $^

rtl-test: build/rtl/tb_ctrl_smoke.vvp build/rtl/tb_ctrl_loop.vvp
	$(VVP) -n build/rtl/tb_ctrl_smoke.vvp
	$(VVP) -n build/rtl/tb_ctrl_loop.vvp

# ---- tests of the project's own code
pytest: venv
	$(PYTHON) -m pytest -q tests

test: rtl pytest rtl-test

# ---- sign-off: every configuration, whole; fails on FAIL or ERROR
signoff: rtl venv
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

main: rtl venv
	signoff sim signoff/emeld.toml load_step --corner typical --samples 0
	$(PYTHON) tools/plot_load_step.py build/signoff/emeld.sim.load_step/spec/load_step/typical doc/load_step_typical.png

tables: venv
	$(PYTHON) tools/gmid_tables.py doc/tables

# ---- block benches with no row (benches/design.toml), one bench at one corner
#   make design BENCH=fvf_fast CORNER=slow_cold
BENCH ?= fvf_fast
CORNER ?= typical
design: rtl venv
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) --samples 0

# ---- robustness set (not in CI): whole-circuit variants at three corners and three reltols
#   make robust                    every variant; prints each run's end and figures
#   make robust ROBUST_TOLS=2e-4 ROBUST_CORNERS=typical
ROBUST_BENCHES ?= robust_load robust_ramp robust_psr robust_wake
ROBUST_CORNERS ?= typical,slow_cold,fast_hot
ROBUST_TOLS ?= 2e-4 1e-4 1e-3
ROBUST_JOBS ?= 2
robust: rtl venv
	@for tol in $(ROBUST_TOLS); do \
	  signoff sim benches/robust.toml $(ROBUST_BENCHES) --corner $(ROBUST_CORNERS) --samples 0 \
	    -j $(ROBUST_JOBS) --at rtol=$$tol --out build/robust/rtol_$$tol || true; \
	done
	$(PYTHON) benches/robust/robust_report.py table build/robust

# ---- crossed corners (not in CI): the block benches at benches/crossed.toml's corners
CROSSED_BENCHES ?= bias_startup sw_array replica_dc cf_sample window_trip fvf_fast ea_clamp offset
CROSSED_CORNERS ?= ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs,sf_low,fs_low
crossed: rtl venv
	@for b in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$b --corner $(CROSSED_CORNERS) --samples 0 -j 2 \
	    --out build/crossed/$$b || true; \
	done

# ---- the whole circuit's load step at the ten crossings that the sign-off corners leave out (not
#      in CI; about 10 core-minutes a run). Each corner runs with its temperature and supply given
#      and CROSSED_LOAD_AT gives the deck's other settings, so that no row's settings add a second
#      run. Undershoot alone: CROSSED_LOAD_AT="tmax=2e-9 tstop=8e-6 zstart=0".
CROSSED_LOAD_CORNERS ?= tt_low_cold:-20:1.0 tt_low_hot:85:1.0 tt_high_cold:-20:1.2 tt_high_hot:85:1.2 \
  ss_hot:85:1.0 ss_high_cold:-20:1.2 ss_high_hot:85:1.2 ff_low_cold:-20:1.0 ff_hot_low:85:1.0 \
  ff_cold:-20:1.2
CROSSED_LOAD_JOBS ?= 5
CROSSED_LOAD_AT ?= tmax=1e-8 tstop=22.2e-6 zstart=0
crossed-load: rtl venv
	@mkdir -p build/crossed
	@printf '%s\n' $(CROSSED_LOAD_CORNERS) | xargs -P $(CROSSED_LOAD_JOBS) -I{} sh -c \
	  'c=$${1%%:*}; r=$${1#*:}; t=$${r%%:*}; v=$${r#*:}; signoff sim benches/crossed.toml load_step --corner $$c \
	  --at temp=$$t --at vdd=$$v $(foreach a,$(CROSSED_LOAD_AT),--at $(a)) --samples 0 \
	  --out build/crossed/load_step/$$c > build/crossed/load_step_$$c.log 2>&1; \
	  grep -h "^load_step" build/crossed/load_step_$$c.log || echo "$$c: no figures"' sh {}
