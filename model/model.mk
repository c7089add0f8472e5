# ---------------------------------------------------------------------------
# model.mk                 long records of the characterised loop model
# ---------------------------------------------------------------------------
CORNERS           = typ slow_cold slow_hot fast_cold fast_hot
CHARACTERISED     = build/characterisation
CHARACTERISATION ?= $(wildcard $(CHARACTERISED)/*.json)
RECORD_WORKERS   ?= 2
RECORD_FLAGS      = $(foreach file,$(CHARACTERISATION),--characterisation $(file)) \
                    --workers $(RECORD_WORKERS)

HISTORY_WORKERS          ?= 8
HISTORY_CHARACTERISATION ?=

.PHONY: characterise plots records record-limit-cycles record-load-steps record-input-step rule-search \
        record-rows histories

# ---------------------------------------------------------------------------
# Model bench at every corner, one signoff run folder each
# ---------------------------------------------------------------------------
# Each corner's characterisation is copied out of its run folder, because
# signoff empties a run folder when it starts. The files of an earlier run
# go first, since the check below would take a stale one for a new one.
characterise: rtl layout
	@mkdir -p $(CHARACTERISED)
	@rm -f $(foreach corner,$(CORNERS),$(CHARACTERISED)/$(corner).json)
	@for corner in $(CORNERS); do \
	  ( signoff sim signoff/maedro.toml model --corner $$corner --samples 0 \
	      --out build/signoff/model_$$corner > $(CHARACTERISED)/$$corner.log 2>&1 \
	    && cp build/signoff/model_$$corner/spec/model/$$corner/characterisation.json \
	          $(CHARACTERISED)/$$corner.json ) & \
	done; wait
	@for corner in $(CORNERS); do \
	  test -f $(CHARACTERISED)/$$corner.json \
	    || { tail -5 $(CHARACTERISED)/$$corner.log; echo "no characterisation at $$corner"; exit 1; }; \
	  grep "^model $$corner:" $(CHARACTERISED)/$$corner.log; \
	done

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

records: record-limit-cycles record-load-steps record-input-step record-rows record-rows-taps

# The records always run, because a file target would keep a record made
# from other characterisation files whenever those are older than it.
record-limit-cycles:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/records.py limit-cycles $(RECORD_FLAGS)

record-load-steps:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/records.py load-steps $(RECORD_FLAGS)

record-input-step:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/records.py input-step $(RECORD_FLAGS)

record-rows:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/records.py rows $(RECORD_FLAGS)

# The same rows with hi and lo1 one unit further out, the other way to
# clear the comparators' offset
record-rows-taps:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/records.py rows --taps 76 84 --out doc/records/rows_taps_76_84.rst $(RECORD_FLAGS)

# ---------------------------------------------------------------------------
# Search over every start and history
# ---------------------------------------------------------------------------
# The design-time switch table of every corner unless HISTORY_CHARACTERISATION
# names characterisation files.
histories:
	$(PYTHON) model/histories.py $(foreach file,$(HISTORY_CHARACTERISATION),--characterisation $(file)) \
	  --workers $(HISTORY_WORKERS)

# ---------------------------------------------------------------------------
# Controller rules compared on the characterised corners
# ---------------------------------------------------------------------------
rule-search:
	$(if $(strip $(CHARACTERISATION)),,$(error CHARACTERISATION names no characterisation file))
	$(PYTHON) model/rule_search.py $(foreach file,$(CHARACTERISATION),--characterisation $(file)) \
	  --workers $(RECORD_WORKERS)

# ---------------------------------------------------------------------------
# Datasheet curves from the model bench's run folder at typ
# ---------------------------------------------------------------------------
plots:
	@test -f build/signoff/model_typ/spec/model/typ/characterisation.json \
	  || { echo "run make characterise first"; exit 1; }
	$(PYTHON) doc/plots/datasheet_plots.py --run build/signoff/model_typ/spec/model/typ
