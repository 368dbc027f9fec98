# ============================================================================
# review.mk  Design-review runs R1, R2, R4, R6, R7 and C2
# ============================================================================
# make -f benches/review.mk review, or -j 2 for two simulations at once.

SIGNOFF     ?= signoff
REVIEW_CFG  := benches/review.toml
REVIEW_OUT  := build/review

ifndef RTL_BUILD
include rtl/Makefile.inc
endif

REVIEW_RUNS := review_r1.tt review_r1.ff_hot review_r2.tt review_r2.ff_hot \
               review_r4.tt review_r6.tt review_r7.ss_cold review_c2.tt review_c2.ff_hot

# figure that each bench must print for its run to count
review_r1_FIGURE := difference_mv
review_r2_FIGURE := error_pct
review_r4_FIGURE := aborted_range1
review_r6_FIGURE := wake_range
review_r7_FIGURE := ron_s1_kohm
review_c2_FIGURE := vheld_valid_mv

.PHONY: review $(REVIEW_RUNS)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

review: $(REVIEW_RUNS)
	@echo "---- review figures ----"
	@for run in $(REVIEW_RUNS); do \
	  grep -E '^review_[rc][0-9]+ [a-z_]+:' $(REVIEW_OUT)/$$run.log || exit 1; \
	done

review_r4.tt review_r6.tt review_c2.tt review_c2.ff_hot: $(RTL_BUILD)/cruvet_ctrl.vvp

# A run fails when signoff fails or the bench's figure is missing from its
# summary line, so a deck that stopped early is never read as a result.
# Lines of a post script that are not figures (a missed wake-up, an error)
# appear only in its post.log, so they are printed after the summary.
$(REVIEW_RUNS):
	@mkdir -p $(REVIEW_OUT)
	@bench=$(basename $@); corner=$(subst .,,$(suffix $@)); \
	$(SIGNOFF) sim $(REVIEW_CFG) $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(REVIEW_OUT)/$$bench.$$corner > $(REVIEW_OUT)/$@.log 2>&1; status=$$?; \
	cat $(REVIEW_OUT)/$@.log; \
	grep -sv ' = ' $(REVIEW_OUT)/$$bench.$$corner/spec/$$bench/$$corner/post.log; \
	test $$status -eq 0 && \
	grep -Eq "^$$bench $$corner:.*[ ,]$($(basename $@)_FIGURE)=" $(REVIEW_OUT)/$@.log
