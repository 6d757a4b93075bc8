TOP     := fradq_logic
SOURCES := fradq_sync.sv fradq_reset_sync.sv fradq_reset_stage.sv fradq_regs.sv fradq_zq_cal.sv fradq_pd_counter.sv \
           fradq_sequencer.sv fradq_rx_gearbox.sv fradq_phase.sv fradq_prbs.sv fradq_eye.sv \
           fradq_tx_gearbox.sv fradq_logic.sv
BUILD   := ../build/rtl
RESET_TB := ../tb/reset/reset_tb.sv

export TMPDIR := /tmp

.PHONY: lint synth reset clean sources

# The source list, for benches that compile the logic themselves (bench dll).
sources:
	@echo $(SOURCES)

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

# Yosys maps onto sky130_fd_sc_hd, and OpenROAD repairs and times the netlist without wires at
# the slow and fast corners. Any tool error, latch, missing figure or negative slack fails.
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
DONT_USE := sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*

synth:
	@mkdir -p $(BUILD)
	@SOURCES="$(SOURCES)" TOP=$(TOP) BUILD=$(BUILD) SLOW_LIB=$(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib \
	  DONT_USE="$(DONT_USE)" yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl > /dev/null \
	  || { tail -20 $(BUILD)/synth.log; echo "synth: Yosys failed"; exit 1; }
	@if grep -qi 'latch' $(BUILD)/stat.txt; then echo "synth: latches inferred"; grep -i latch $(BUILD)/stat.txt; exit 1; fi
	@BUILD=$(BUILD) TOP=$(TOP) SDC=flow/fradq.sdc openroad -no_init -exit flow/timing.tcl > $(BUILD)/timing.log 2>&1 \
	  || { grep -v RSZ-0075 $(BUILD)/timing.log | tail -20; echo "synth: OpenROAD failed"; exit 1; }
	@python3 flow/slack.py $(BUILD)/timing.log

reset:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/reset_tb.vvp -s reset_tb $(SOURCES) $(RESET_TB)
	vvp -n $(BUILD)/reset_tb.vvp

clean:
	rm -rf $(BUILD)
