# ---------------------------------------------------------------------------
# timing.mk              controller synthesis and static timing check
# ---------------------------------------------------------------------------

STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
TIMING      := build/timing

.PHONY: timing

# Synthesis maps onto the slow corner's cells. ABC maps for delay with a
# 1.2 ns target and buffers every fanout above six, which the default script
# leaves to the resizer. ABC hangs where TERM is unset and TMPDIR is long, so
# both are set here.
ABC_SCRIPT  := +strash;dch,-f;map,-D,1200;buffer,-N,6;upsize,-D,1200;dnsize,-D,1200;stime,-p
$(TIMING)/controller.v: rtl/controller.sv rtl/build.mk flow/timing.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(TIMING)/synth.log -p "\
		read_slang rtl/controller.sv $(foreach generic,$(CONTROLLER_GENERICS),-G $(generic)); \
		synth -top controller; \
		dfflibmap -liberty $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib; \
		abc -liberty $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib -script $(ABC_SCRIPT); \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		splitnets -ports; opt_clean -purge; \
		write_verilog -noattr -noexpr $@"

timing: $(TIMING)/controller.v
	openroad -no_init -exit flow/controller_timing.tcl | tee $(TIMING)/timing.log
	@grep -q "^worst slack max" $(TIMING)/timing.log || { echo "timing report is incomplete"; exit 1; }
