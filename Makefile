# ============================================================================
# Makefile  Build, tables, benches and tests of cruvet
# ============================================================================

PYTHON ?= python3

.PHONY: all gmid step test signoff clean

all: rtl

include rtl/Makefile.inc

gmid:
	$(PYTHON) -m cruvet.gmid

clean:
	rm -rf build
