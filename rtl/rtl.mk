# ---------------------------------------------------------------------------
# rtl.mk   search logic build for ngspice d_cosim
# ---------------------------------------------------------------------------

IVERILOG    ?= iverilog
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/hill_climb_cosim.sv rtl/hill_climb.sv
RTL_COSIM   := $(RTL_BUILD)/hill_climb_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

# d_cosim loads the first top-level module it finds, so the wrapper is named
# as the only root.
$(RTL_COSIM): $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hill_climb_cosim -o $@ $(RTL_SOURCES)

$(RTL_BUILD):
	mkdir -p $@
