# ============================================================================
# flow.mk  Range controller through the stock flow
# ============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout

FLOW_RUN     := build/flow
FLOW_GDS     := $(FLOW_RUN)/results/sky130hd/cruvet_ctrl/base/6_final.gds
FLOW_SOURCES := rtl/cruvet_ctrl.sv $(wildcard flow/*.tcl flow/*.sdc flow/*.mk flow/*.py)

.PHONY: flow flow-png

# ----------------------------------------------------------------------------
# Routed block and its figures
# ----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS): $(FLOW_SOURCES)
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Picture
# doc/controller_routed.png is generated here and committed for the README.
# ----------------------------------------------------------------------------
flow-png: $(FLOW_GDS)
	$(KLAYOUT) -zz -r layout/png.py -rd gds=$(FLOW_GDS) -rd png=doc/controller_routed.png -rd size=600
	@echo "picture: doc/controller_routed.png"
