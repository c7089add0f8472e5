# ---------------------------------------------------------------------------
# build.mk               controller library for d_cosim
# ---------------------------------------------------------------------------

CONTROLLER_N_I     ?= 2
CONTROLLER_M       ?= 8
CONTROLLER_HI_HOLD ?= 0
CONTROLLER_BACK_TWICE ?= 0

RTL_BUILD      := build/rtl
RTL_SOURCES    := rtl/controller.sv rtl/controller_cosim.sv
RTL_PARAMETERS := $(RTL_BUILD)/controller_parameters.spice

VLNGGEN_FLAGS  := --top-module controller_cosim \
                  -GN_I=$(CONTROLLER_N_I) -GM=$(CONTROLLER_M) -GHI_HOLD=$(CONTROLLER_HI_HOLD) \
                  -GBACK_TWICE=$(CONTROLLER_BACK_TWICE) --x-initial 0 -j 2

.PHONY: rtl rtl-lint rtl-parameters

rtl: $(RTL_BUILD)/controller_cosim.so

# parameter stamp
# Rewritten only when a parameter changes, so the library rebuilds on a new
# value. Decks can include it to learn what the library was built with.
$(RTL_PARAMETERS): rtl-parameters
	@mkdir -p $(@D)
	@printf '* controller build parameters\n.param controller_n_i        = %s\n.param controller_m          = %s\n.param controller_hi_hold    = %s\n.param controller_back_twice = %s\n' \
		'$(CONTROLLER_N_I)' '$(CONTROLLER_M)' '$(CONTROLLER_HI_HOLD)' '$(CONTROLLER_BACK_TWICE)' > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; fi

# shared library
# vlnggen names its output after a *.v argument. With only *.sv sources it
# writes .so and _obj_dir in the working folder, so it runs inside
# build/rtl and the result is renamed. ngspice exits 0 even when
# Verilator fails, so a missing library is the failure signal.
$(RTL_BUILD)/controller_cosim.so: rtl/controller.sv rtl/controller_cosim.sv $(RTL_PARAMETERS)
	rm -rf $(RTL_BUILD)/_obj_dir $(RTL_BUILD)/.so $(RTL_BUILD)/verilated.so $@
	cd $(RTL_BUILD) && ngspice vlnggen -- $(VLNGGEN_FLAGS) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	if [ -f $(RTL_BUILD)/.so ]; then mv $(RTL_BUILD)/.so $@; \
	elif [ -f $(RTL_BUILD)/verilated.so ]; then mv $(RTL_BUILD)/verilated.so $@; fi
	@test -f $@ || { cat $(RTL_BUILD)/vlnggen.log; echo "vlnggen made no library"; exit 1; }

# lint and synthesis check
rtl-lint:
	verilator --lint-only -Wall -GN_I=$(CONTROLLER_N_I) -GM=$(CONTROLLER_M) -GHI_HOLD=$(CONTROLLER_HI_HOLD) \
		-GBACK_TWICE=$(CONTROLLER_BACK_TWICE) rtl/controller.sv
	verilator --lint-only -Wall -GN_I=$(CONTROLLER_N_I) -GM=$(CONTROLLER_M) -GHI_HOLD=$(CONTROLLER_HI_HOLD) \
		-GBACK_TWICE=$(CONTROLLER_BACK_TWICE) --top-module controller_cosim $(RTL_SOURCES)
	iverilog -g2012 -o /dev/null -P controller.N_I=$(CONTROLLER_N_I) -P controller.M=$(CONTROLLER_M) \
		-P controller.HI_HOLD=$(CONTROLLER_HI_HOLD) -P controller.BACK_TWICE=$(CONTROLLER_BACK_TWICE) rtl/controller.sv
	yosys -q -p "read_slang rtl/controller.sv -G N_I=$(CONTROLLER_N_I) -G M=$(CONTROLLER_M) \
		-G HI_HOLD=$(CONTROLLER_HI_HOLD) -G BACK_TWICE=$(CONTROLLER_BACK_TWICE); \
		synth -top controller; check -assert"
