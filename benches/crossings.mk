# ============================================================================
# crossings.mk  Block benches at the supply and process crossings
# ============================================================================
# make -j 2 crossings runs two simulations at once.

SIGNOFF        ?= signoff
PYTHON         ?= python3
CROSSINGS_CFG  := benches/crossings.toml
CROSSINGS_OUT  := build/crossings
CROSSINGS_DOC  := doc/crossings.md

CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_lowrc ff_highrc tt_avdd_hi tt_dvdd_hi
CROSSING_BENCHES := supply pd hold keeper loop ota_dc tswitch_ron

# The drawn integrator still has the OTA from before the L = 4 cascodes and
# fails LVS, so every bench that holds it runs on the schematic. Empty the
# list once the layout matches again.
CROSSING_SCHEMATIC := loop supply pd
CROSSING_WHY       := The drawn integrator fails LVS against its schematic, because its OTA \
                      still has the cascodes from before the change to L = 4.

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench).,$(CROSSING_CORNERS)))

.PHONY: crossings $(CROSSING_RUNS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m cruvet.crossings $(CROSSINGS_OUT) $(CROSSINGS_DOC) \
	  --schematic "$(CROSSING_SCHEMATIC)" --why "$(CROSSING_WHY)"

# A run that fails is recorded with its status and does not stop the others.
# The document lists it as missing, and the generator's exit code fails.
$(CROSSING_RUNS): $(DEPS) rtl layout
	@mkdir -p $(CROSSINGS_OUT)
	@bench=$(basename $@); corner=$(subst .,,$(suffix $@)); \
	command="$(SIGNOFF) sim $(CROSSINGS_CFG) $$bench --corner $$corner --samples 0"; \
	case " $(CROSSING_SCHEMATIC) " in *" $$bench "*) command="$$command --schematic";; esac; \
	echo "command: $$command" > $(CROSSINGS_OUT)/$@.log; \
	$$command -j 1 --out $(CROSSINGS_OUT)/$@ >> $(CROSSINGS_OUT)/$@.log 2>&1; \
	echo "status: $$?" >> $(CROSSINGS_OUT)/$@.log; \
	grep -v '^command: ' $(CROSSINGS_OUT)/$@.log
