# ============================================================================
# Makefile  Build, tables, benches and tests of cruvet
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEPS    := build/.deps

.PHONY: all deps gmid step wake-plot layout simnet layout-png test pytest signoff clean

all: rtl

include rtl/Makefile.inc
include model/model.mk
include tests/rtl/logic.mk
include flow/flow.mk
-include benches/review.mk
-include benches/crossings.mk

# ----------------------------------------------------------------------------
# Python package
# ----------------------------------------------------------------------------
deps: $(DEPS)

$(DEPS): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot,layout]"
	@touch $@

gmid: $(DEPS)
	$(PYTHON) -m cruvet.gmid

# ----------------------------------------------------------------------------
# Main job: the step bench at the typical corner, with its plot
# doc/step_tt.png is generated here and committed for the README.
# ----------------------------------------------------------------------------
STEP_RUN := build/signoff/cruvet.sim.step/spec/step/tt

step: $(DEPS) rtl simnet
	$(SIGNOFF) sim signoff/cruvet.toml step --corner tt --samples 0
	$(PYTHON) -m cruvet.plot step $(STEP_RUN)/step.dat doc/step_tt.png
	@echo "plot: doc/step_tt.png"

# The wake bench at tt, for the datasheet's plot
WAKE_RUN := build/signoff/cruvet.sim.wake/spec/wake/tt

wake-plot: $(DEPS) rtl simnet
	$(SIGNOFF) sim signoff/cruvet.toml wake --corner tt --samples 0
	$(PYTHON) -m cruvet.plot wake $(WAKE_RUN)/wake.dat doc/wake_tt.png
	@echo "plot: doc/wake_tt.png"

# ----------------------------------------------------------------------------
# Layout of the drawn blocks
# One script a block in layout/. The GDS goes to build/layout; the pictures
# in doc/ are committed for the README.
# ----------------------------------------------------------------------------
KLAYOUT    ?= klayout
LAYOUT_OUT := build/layout
DRAWN      := sample_hold integrator drivers refgen bias vcm_gen keeper comp_hi comp_lo

layout: $(DEPS)
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/$$cell.py $(LAYOUT_OUT) || exit 1; \
	done

# The macro's benches simulate the drawn blocks from Magic's extraction with
# the parallel fingers merged, the resistors' series segments joined and the
# shorted dummies dropped, which takes a third of the integrator's devices
# and 49 of refgen's 57 resistor segments out of every run
# (cruvet/simnet.py). signoff matches each merged netlist against the
# schematic.
MERGED := integrator bias refgen vcm_gen keeper comp_hi comp_lo

simnet: layout
	@for cell in $(MERGED); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) -m cruvet.simnet build/extracted/$$cell.spice \
	    build/extracted/$${cell}_merged.spice || exit 1; \
	done

layout-png: layout
	@for cell in $(DRAWN); do \
	  $(KLAYOUT) -zz -r layout/png.py -rd gds=$(LAYOUT_OUT)/$$cell.gds \
	    -rd png=doc/layout_$$cell.png || exit 1; \
	  echo "picture: doc/layout_$$cell.png"; \
	done

# ----------------------------------------------------------------------------
# Tests: measurement code, controller, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: pytest rtl-test logic-test signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn cells' own runs are
# short and would otherwise wait for the whole macro. The blocks' own
# configurations run at a lower priority, so that the macro's long runs take
# the cores first; the step runs took as long with it as without it
# (doc/notes/run-time.md). Each keeps
# its log, and any run that fails fails the target. The controller's and the
# model's images are built first, because the model bench runs at every
# corner at once and only reads them.
CORES       ?= $(shell nproc)
SIGNOFF_LOG := build/signoff-logs

signoff: $(DEPS) rtl model-run simnet
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p $(SIGNOFF_LOG)
	@pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in cruvet) level=0 ;; *) level=10 ;; esac; \
	  nice -n $$level $(SIGNOFF) run -j $(CORES) $$config > $(SIGNOFF_LOG)/$$name.log 2>&1 & \
	  pids="$$pids $$!:$$config"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOG)/$$name.log; \
	done; \
	exit $$status

clean:
	rm -rf build
