# Output stage for Icarus and d_cosim

IVERILOG ?= iverilog
RTL_SOURCES := rtl/output_stage.sv rtl/output_stage_cosim.sv
RTL_COSIM := build/rtl/output_stage_cosim.vvp

.PHONY: rtl

rtl: $(RTL_COSIM)

# Compile what d_cosim loads through ivlng.so
$(RTL_COSIM): $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s output_stage_cosim -o $@ $(RTL_SOURCES)
