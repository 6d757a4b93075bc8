TOP     := fradq_logic
SOURCES := fradq_sync.sv fradq_reset_sync.sv fradq_regs.sv fradq_zq_cal.sv fradq_pd_counter.sv \
           fradq_sequencer.sv fradq_rx_gearbox.sv fradq_phase.sv fradq_prbs.sv fradq_eye.sv \
           fradq_tx_gearbox.sv fradq_logic.sv
BUILD   := ../build/rtl
RESET_TB := ../tb/reset/reset_tb.sv

export TMPDIR := /tmp

.PHONY: lint synth reset clean

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

# Yosys fails on any error; the latch check reads the statistics that it writes.
synth:
	@mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p 'read_slang -D SYNTHESIS $(SOURCES) --top $(TOP); synth -top $(TOP) -flatten; tee -o $(BUILD)/stat.txt stat'
	@if grep -qi 'latch' $(BUILD)/stat.txt; then echo "synth: latches inferred"; grep -i latch $(BUILD)/stat.txt; exit 1; fi
	@cells=$$(awk '/cells$$/ {print $$1; exit} /Number of cells:/ {print $$NF; exit}' $(BUILD)/stat.txt); \
	  test -n "$$cells" || { echo "synth: no cell count in the statistics"; exit 1; }; \
	  echo "cells = $$cells"

reset:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/reset_tb.vvp -s reset_tb $(SOURCES) $(RESET_TB)
	vvp -n $(BUILD)/reset_tb.vvp

clean:
	rm -rf $(BUILD)
