# Sequencer simulation view

IVERILOG ?= iverilog
SEQ_RTL := rtl/lacoil_seq.sv
SEQ_VVP := build/lacoil_seq.vvp

.PHONY: seq
seq: $(SEQ_VVP)

# Compile the sequencer alone, so that it is the only top module that d_cosim sees
$(SEQ_VVP): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	@echo "iverilog: $(SEQ_RTL) -> $@"
	$(IVERILOG) -g2012 -Wall -s lacoil_seq -o $@ $(SEQ_RTL)
