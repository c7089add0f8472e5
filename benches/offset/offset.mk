# ---------------------------------------------------------------------------
# offset.mk              comparator offset sigma at every corner
# ---------------------------------------------------------------------------

OFFSET_CORNERS := typ slow_cold slow_hot fast_cold fast_hot

.PHONY: offset-sigma

# One corner at a time, each run taking every core for its 32 samples
offset-sigma: layout
	@mkdir -p build/offset
	@for corner in $(OFFSET_CORNERS); do \
	  signoff sim benches/offset/offset.toml offset --corner $$corner \
	    --out build/offset/$$corner > build/offset/$$corner.log 2>&1 \
	    || { tail -5 build/offset/$$corner.log; exit 1; }; \
	  grep -o "offset_mv=[^(]*(sigma [0-9.]*)" build/offset/$$corner.log \
	    | sed "s/^/$$corner /" || { echo "no offset figure at $$corner"; exit 1; }; \
	done
