# ============================================================================
# Makefile.inc  Controller build and Icarus testbench
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/cruvet_ctrl.sv
RTL_COSIM   := rtl/cruvet_ctrl_cosim.sv
RTL_BENCH   := tests/rtl/tb_cruvet_ctrl.sv

.PHONY: rtl rtl-test rtl-cases rtl-smoke

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------

rtl: $(RTL_BUILD)/cruvet_ctrl.vvp

$(RTL_BUILD)/cruvet_ctrl.vvp: $(RTL_SOURCES) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cruvet_ctrl_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Directed testbench
# ----------------------------------------------------------------------------

# The result line is checked as well as the exit code, so a bench that stops
# early without reaching its summary still fails.
rtl-test: $(RTL_BUILD)/tb_cruvet_ctrl.vvp
	$(VVP) -n $< -none > $(RTL_BUILD)/tb_cruvet_ctrl.log 2>&1; status=$$?; \
	cat $(RTL_BUILD)/tb_cruvet_ctrl.log; \
	test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_cruvet_ctrl.log

# The same testbench as a sign-off figure: the count of failed checks, or a
# failed command when the summary line is missing.
rtl-cases: $(RTL_BUILD)/tb_cruvet_ctrl.vvp
	@$(VVP) -n $< -none > $(RTL_BUILD)/tb_cruvet_ctrl.cases.log 2>&1; \
	failed=$$(sed -n 's/^[0-9][0-9]* passed, \([0-9][0-9]*\) failed$$/\1/p' $(RTL_BUILD)/tb_cruvet_ctrl.cases.log); \
	test -n "$$failed" || { echo "no summary line in the testbench log"; exit 1; }; \
	echo "failures = $$failed"

$(RTL_BUILD)/tb_cruvet_ctrl.vvp: $(RTL_SOURCES) $(RTL_COSIM) $(RTL_BENCH)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_cruvet_ctrl -o $@ $^

# ----------------------------------------------------------------------------
# d_cosim smoke run
# ----------------------------------------------------------------------------

rtl-smoke: $(RTL_BUILD)/cruvet_ctrl.vvp
	$(NGSPICE) -b tests/rtl/smoke_cosim.sp > $(RTL_BUILD)/smoke_cosim.log 2>&1; status=$$?; \
	cat $(RTL_BUILD)/smoke_cosim.log; \
	test $$status -eq 0 && grep -q '^smoke_cosim: PASS' $(RTL_BUILD)/smoke_cosim.log
