# ============================================================================
# logic.mk  Logic bench and reset test of the controller
# ============================================================================

YOSYS ?= yosys

LOGIC_BUILD  := build/logic
LOGIC_PARAMS ?= tests/cases/logic.params
LOGIC_SEED   ?=
LOGIC_BENCH  := tests/rtl/tb_cruvet_logic.sv
RESET_BENCH  := tests/rtl/tb_cruvet_reset.sv

CELL_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_LIB    := $(CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_MODELS := $(CELL_DIR)/verilog/primitives.v $(CELL_DIR)/verilog/sky130_fd_sc_hd.v

.PHONY: logic-test logic-figures

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

$(LOGIC_BUILD)/tb_cruvet_logic.vvp: $(RTL_SOURCES) $(MODEL_SOURCES) $(LOGIC_BENCH)
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_cruvet_logic -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(LOGIC_BUILD)/tb_cruvet_reset.vvp: $(RTL_SOURCES) model/cruvet_model.sv $(RESET_BENCH)
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_cruvet_reset -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

# Gate-level netlist for the reset test. Low-power cells are kept out, as the
# stock flow does.
$(LOGIC_BUILD)/cruvet_ctrl_gl.v: $(RTL_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@$(YOSYS) -q -l $@.log -p "read_slang $^; synth -top cruvet_ctrl -flatten; \
	  dfflibmap -liberty $(CELL_LIB) -dont_use *lpflow*; \
	  abc -liberty $(CELL_LIB) -dont_use *lpflow*; opt_clean; \
	  write_verilog -noattr $@" > /dev/null 2>&1 || { cat $@.log >&2; rm -f $@; exit 1; }

$(LOGIC_BUILD)/tb_cruvet_reset_gl.vvp: $(LOGIC_BUILD)/cruvet_ctrl_gl.v model/cruvet_model.sv $(RESET_BENCH)
	@$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_cruvet_reset -o $@ \
	  $< $(CELL_MODELS) model/cruvet_model.sv $(RESET_BENCH) > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

LOGIC_IMAGES := $(LOGIC_BUILD)/tb_cruvet_logic.vvp $(LOGIC_BUILD)/tb_cruvet_reset.vvp \
                $(LOGIC_BUILD)/tb_cruvet_reset_gl.vvp

# Each run must exit cleanly, print no runtime error and end in its summary
# line. The reset count is the RTL's plus the gate-level netlist's.
define logic_runs
	run() { $(VVP) -n $$1 $$3 > $(LOGIC_BUILD)/$$2.log 2>&1 || { echo "$$2: simulation failed, see $(LOGIC_BUILD)/$$2.log" >&2; exit 1; }; \
	  ! grep -q '^VVP ERROR' $(LOGIC_BUILD)/$$2.log || { echo "$$2: runtime error, see $(LOGIC_BUILD)/$$2.log" >&2; exit 1; }; }; \
	run $(LOGIC_BUILD)/tb_cruvet_logic.vvp logic "+model_params=$(LOGIC_PARAMS) $(if $(LOGIC_SEED),+logic_seed=$(LOGIC_SEED))"; \
	run $(LOGIC_BUILD)/tb_cruvet_reset.vvp reset; \
	run $(LOGIC_BUILD)/tb_cruvet_reset_gl.vvp reset_gl; \
	failures=$$(sed -n 's/^logic: [0-9][0-9]* checks, \([0-9][0-9]*\) failures$$/\1/p' $(LOGIC_BUILD)/logic.log); \
	rtl=$$(sed -n 's/^reset: \([0-9][0-9]*\) unknown outputs$$/\1/p' $(LOGIC_BUILD)/reset.log); \
	gates=$$(sed -n 's/^reset: \([0-9][0-9]*\) unknown outputs$$/\1/p' $(LOGIC_BUILD)/reset_gl.log); \
	test -n "$$failures" || { echo "no summary line in $(LOGIC_BUILD)/logic.log" >&2; exit 1; }; \
	test -n "$$rtl" || { echo "no summary line in $(LOGIC_BUILD)/reset.log" >&2; exit 1; }; \
	test -n "$$gates" || { echo "no summary line in $(LOGIC_BUILD)/reset_gl.log" >&2; exit 1; }; \
	unknowns=$$((rtl + gates))
endef

logic-test: $(LOGIC_IMAGES)
	@$(logic_runs); \
	cat $(LOGIC_BUILD)/logic.log $(LOGIC_BUILD)/reset.log $(LOGIC_BUILD)/reset_gl.log; \
	echo "logic bench: $$failures failures, reset test: $$rtl unknown in the RTL, $$gates in the netlist"; \
	test "$$failures" -eq 0 && test "$$unknowns" -eq 0

logic-figures: $(LOGIC_IMAGES)
	@$(logic_runs); \
	echo "failures = $$failures"; \
	echo "reset_unknowns = $$unknowns"
