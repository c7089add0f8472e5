# ---------------------------------------------------------------------------
# build.mk               controller library for d_cosim
# ---------------------------------------------------------------------------

# The defaults are the loop model's design (loop.rtl_parameters), which
# tests/test_controller_cosim.py checks.
CONTROLLER_N_I        ?= 4
CONTROLLER_M          ?= 8
CONTROLLER_GUARD      ?= 3
CONTROLLER_HI_HOLD    ?= 2
CONTROLLER_BACK_TWICE ?= 1
CONTROLLER_GENERICS   := N_I=$(CONTROLLER_N_I) M=$(CONTROLLER_M) GUARD=$(CONTROLLER_GUARD) \
                         HI_HOLD=$(CONTROLLER_HI_HOLD) BACK_TWICE=$(CONTROLLER_BACK_TWICE)

RTL_BUILD      := build/rtl
RTL_SOURCES    := rtl/controller.sv rtl/controller_cosim.sv
RTL_PARAMETERS := $(RTL_BUILD)/controller_parameters.spice

VLNGGEN_FLAGS  := --top-module controller_cosim $(addprefix -G,$(CONTROLLER_GENERICS)) \
                  --x-initial 0 -j 2

.PHONY: rtl rtl-lint rtl-parameters

rtl: $(RTL_BUILD)/controller_cosim.so

# parameter stamp
# Rewritten only when a parameter changes, so the library rebuilds on a new
# value. Decks can include it to learn what the library was built with.
$(RTL_PARAMETERS): rtl-parameters
	@mkdir -p $(@D)
	@{ echo '* controller build parameters'; \
	   for generic in $(CONTROLLER_GENERICS); do \
	     name=$$(echo $${generic%%=*} | tr A-Z a-z); echo ".param controller_$$name = $${generic#*=}"; \
	   done; } > $@.new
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
	verilator --lint-only -Wall $(addprefix -G,$(CONTROLLER_GENERICS)) rtl/controller.sv
	verilator --lint-only -Wall $(addprefix -G,$(CONTROLLER_GENERICS)) \
		--top-module controller_cosim $(RTL_SOURCES)
	iverilog -g2012 -o /dev/null $(addprefix -Pcontroller.,$(CONTROLLER_GENERICS)) rtl/controller.sv
	yosys -q -p "read_slang rtl/controller.sv $(foreach generic,$(CONTROLLER_GENERICS),-G $(generic)); \
		synth -top controller; check -assert"
