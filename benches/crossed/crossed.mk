# ---------------------------------------------------------------------------
# crossed.mk             crossed-corner runs outside CI
# ---------------------------------------------------------------------------

CROSSED_CORNERS := slow_cold_high fast_hot_low slow_hot_bcs fast_cold_wcs
CROSSED_BENCHES := comparator trip powerdown dc_error
CROSSED_LOGS    := $(foreach bench,$(CROSSED_BENCHES),\
                     $(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

.PHONY: crossed

# make -j2 crossed runs two at a time. A crossing that misses a row is a
# record here, so its log is kept and the other runs go on.
crossed: $(CROSSED_LOGS)
	@cat $^

build/crossed/%.log: rtl benches/crossed/crossed.toml
	@mkdir -p $(@D)
	signoff sim benches/crossed/crossed.toml $(word 1,$(subst ., ,$*)) \
		--corner $(word 2,$(subst ., ,$*)) --samples 0 \
		--out build/crossed/$* > $@ 2>&1 || echo "signoff sim exited with $$?" >> $@
