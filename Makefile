# ---------------------------------------------------------------------------
# Makefile                  build, sign-off and demo of the Maedro macro
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test check demo demo-plot model layout clean

all: rtl

include rtl/build.mk
include flow/timing.mk
include benches/crossed/crossed.mk
include benches/offset/offset.mk
include model/model.mk
include flow/flow.mk

# ---------------------------------------------------------------------------
# Unit tests of the model, the measurements and the controller link
# ---------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Sign-off: every configuration, whole and at the same time, then the open
# items
# ---------------------------------------------------------------------------
check: rtl rtl-lint test layout
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; \
	  cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "=== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Regulation run at typical on the extracted sense core, plotted into
# build/demo, or into doc/plots with demo-plot
# ---------------------------------------------------------------------------
demo: rtl build/extracted/sense_core_merged.spice
	$(PYTHON) benches/demo.py

demo-plot: rtl build/extracted/sense_core_merged.spice
	$(PYTHON) benches/demo.py --refresh

model:
	$(PYTHON) model/report.py report

# ---------------------------------------------------------------------------
# Sense core layout: Magic draws it, KLayout adds the EXTBlock marker, and
# the extracted netlist gets its rppd bodies merged
# ---------------------------------------------------------------------------
layout: build/layout/sense_core.gds build/layout/comparator.gds build/extracted/sense_core_merged.spice

# Magic exits 0 after an error in the script, so the GDS is removed first
# and its absence, or an error line in the log, stops the build.
build/layout/sense_core.gds: layout/sense_core.tcl layout/fixup.py
	mkdir -p build/layout
	rm -f $@ build/layout/comparator.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/sense_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@if [ ! -f $@ ] || grep -q "^Error" build/layout/magic.log; then \
	  grep "^Error" build/layout/magic.log; echo "Magic did not write $@"; rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/fixup.py $@

# The script writes the comparator alone on the way
build/layout/comparator.gds: build/layout/sense_core.gds
	@test -f $@ || (echo "Magic did not write $@"; exit 1)

build/extracted/sense_core_merged.spice: build/layout/sense_core.gds layout/merge_bodies.py layout/extract.toml \
		spice/sense_core.spice spice/ladder.spice spice/comparator.spice
	rm -f build/extracted/sense_core.spice $@
	signoff extract layout/extract.toml sense_core
	$(PYTHON) layout/merge_bodies.py build/extracted/sense_core.spice $@

clean:
	rm -rf build
