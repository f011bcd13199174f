# SEQUENCER IMAGE FOR D_COSIM
# The chain deck loads this Icarus image through ngspice's d_cosim model.

SEQUENCER_VVP := build/sequencer.vvp

.PHONY: sequencer
sequencer: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer -o $@ $<
