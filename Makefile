COSIM := build/cosim

.PHONY: cosim

cosim: $(COSIM)/dawlatch_logic_cosim.vvp

# the wrapper goes first so that its timescale covers the logic
$(COSIM)/dawlatch_logic_cosim.vvp: rtl/dawlatch_logic_cosim.sv rtl/dawlatch_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -s dawlatch_logic_cosim -o $@ $^
