# ============================================================================
# model.mk  Real-number model builds
# ============================================================================

MODEL_BUILD   := build/model
MODEL_SOURCES := model/cruvet_model.sv model/cruvet_macro.sv

.PHONY: model-run

model-run: $(MODEL_BUILD)/cruvet_run.vvp

$(MODEL_BUILD)/cruvet_run.vvp: $(RTL_SOURCES) $(MODEL_SOURCES) model/cruvet_run.sv
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cruvet_run -o $@ $^
