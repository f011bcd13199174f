IVERILOG ?= iverilog

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<
