# ============================================================================
# Makefile  Build, tables, benches and tests of cruvet
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEPS    := build/.deps

.PHONY: all deps gmid step test pytest signoff clean

all: rtl

include rtl/Makefile.inc
-include benches/review.mk

# ----------------------------------------------------------------------------
# Python package
# ----------------------------------------------------------------------------
deps: $(DEPS)

$(DEPS): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	@touch $@

gmid: $(DEPS)
	$(PYTHON) -m cruvet.gmid

# ----------------------------------------------------------------------------
# Main job: the step bench at the typical corner, with its plot
# doc/step_tt.png is generated here and committed for the README.
# ----------------------------------------------------------------------------
STEP_RUN := build/signoff/cruvet.sim.step/spec/step/tt

step: $(DEPS) rtl
	$(SIGNOFF) sim signoff/cruvet.toml step --corner tt --samples 0
	$(PYTHON) -m cruvet.plot $(STEP_RUN)/step.dat doc/step_tt.png
	@echo "plot: doc/step_tt.png"

# ----------------------------------------------------------------------------
# Tests: measurement code, controller, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: pytest rtl-test signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
