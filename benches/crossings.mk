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

# Benches listed here run on the schematic, with the reason in CROSSING_WHY.
# Every bench now runs on the extracted core.
CROSSING_SCHEMATIC :=
CROSSING_WHY       :=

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
