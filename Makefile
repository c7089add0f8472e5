# ---------------------------------------------------------------------------
# Makefile                  build, sign-off and demo of the Maedro macro
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test check demo model clean

all: rtl

include rtl/build.mk

# ---------------------------------------------------------------------------
# Unit tests of the model, the measurements and the controller link
# ---------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Sign-off: every configuration, whole, then the open items
# ---------------------------------------------------------------------------
check: rtl rtl-lint test
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "=== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Regulation run at typical with a plot of vout and the code
# ---------------------------------------------------------------------------
demo: rtl
	$(PYTHON) benches/demo.py --out doc/plots/regulation_typ.png

model:
	$(PYTHON) model/loop.py report

clean:
	rm -rf build
