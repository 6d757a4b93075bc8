PYTHON ?= python3
ROOT   := ..
BUILD  ?= $(ROOT)/build/logic
JOBS   ?= 3

MAKEFLAGS += --no-print-directory

MODEL := $(ROOT)/model/fradq_params.sv $(filter-out $(ROOT)/model/fradq_params.sv,$(wildcard $(ROOT)/model/*.sv))
RTL   := $(addprefix $(ROOT)/rtl/,fradq_sync.sv fradq_reset_sync.sv fradq_reset_stage.sv fradq_regs.sv fradq_zq_cal.sv \
           fradq_pd_counter.sv fradq_sequencer.sv fradq_rx_gearbox.sv fradq_phase.sv fradq_prbs.sv \
           fradq_eye.sv fradq_tx_gearbox.sv fradq_logic.sv)

VERILATOR_FLAGS := --binary --timing --assert -O3 --x-assign fast --build-jobs $(JOBS) \
                   -Wno-fatal -Wno-lint -Wno-style

.PHONY: build logic model pulses blocks eye lane

# CHANNEL PULSES
# Written at every build from the channel generator, never kept in the repository.
pulses: $(BUILD)/pulses.params

$(BUILD)/pulses.params: $(ROOT)/model/pulses.py $(ROOT)/channel/ladder.py
	@mkdir -p $(BUILD)
	@$(PYTHON) $(ROOT)/model/pulses.py $@

# LOGIC TESTBENCH
$(BUILD)/bench/tb_fradq: $(MODEL) $(RTL) tb_fradq.sv
	@mkdir -p $(BUILD)
	@verilator $(VERILATOR_FLAGS) --top-module tb_fradq -Mdir $(BUILD)/bench -o tb_fradq \
	  $(MODEL) $(RTL) tb_fradq.sv > $(BUILD)/build.log 2>&1 || { tail -40 $(BUILD)/build.log; exit 1; }

# Built once ahead of the sign-off, because bench logic and bench blocks at three corners run
# side by side and must not build into the same folder at once.
build: $(BUILD)/bench/tb_fradq $(BUILD)/eye/model_eye $(BUILD)/pulses.params

logic: $(BUILD)/bench/tb_fradq $(BUILD)/pulses.params
	$(PYTHON) run_logic.py --binary $(BUILD)/bench/tb_fradq --cases $(ROOT)/tests/cases/logic \
	  --pulses $(BUILD)/pulses.params --work $(BUILD)/cases --jobs $(JOBS)

# BLOCK CHARACTERISATION RUN
# The four wander phases run side by side, one process each.
PHASE_JOBS ?= 4

blocks: $(BUILD)/bench/tb_fradq $(BUILD)/pulses.params
	@test -n "$(PARAMS)" || { echo "blocks: give PARAMS=/abs/path/params.txt"; exit 2; }
	@$(PYTHON) run_logic.py --blocks $(PARAMS) --binary $(BUILD)/bench/tb_fradq \
	  --pulses $(BUILD)/pulses.params --work $(or $(WORK),$(BUILD)/blocks) --jobs $(PHASE_JOBS)

# OPEN-LOOP MODEL CHECK
$(BUILD)/check/model_check: $(MODEL) model_check.sv
	@mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) --top-module model_check -Mdir $(BUILD)/check -o model_check \
	  $(MODEL) model_check.sv > $(BUILD)/check.log 2>&1 || { tail -40 $(BUILD)/check.log; exit 1; }

model: $(BUILD)/check/model_check $(BUILD)/pulses.params
	$(PYTHON) run_logic.py --flatten $(ROOT)/tests/cases/logic/nominal.params --pulses $(BUILD)/pulses.params \
	  --work $(BUILD)/check
	$(BUILD)/check/model_check +params=$(BUILD)/check/nominal.params

# EYE AT FIXED TAPS
EYE_PARAMS ?= $(ROOT)/tests/cases/logic/nominal.params

$(BUILD)/eye/model_eye: $(MODEL) model_eye.sv
	@mkdir -p $(BUILD)
	@verilator $(VERILATOR_FLAGS) --top-module model_eye -Mdir $(BUILD)/eye -o model_eye \
	  $(MODEL) model_eye.sv > $(BUILD)/eye.log 2>&1 || { tail -40 $(BUILD)/eye.log; exit 1; }

eye: $(BUILD)/eye/model_eye $(BUILD)/pulses.params
	@$(PYTHON) run_logic.py --eye $(EYE_PARAMS) --binary $(BUILD)/eye/model_eye \
	  --pulses $(BUILD)/pulses.params --work $(or $(WORK),$(BUILD)/eye/run)

# TRAINING ON THE LANE'S FOOTING
lane: $(BUILD)/bench/tb_fradq $(BUILD)/eye/model_eye $(BUILD)/pulses.params
	@test -n "$(PARAMS)" || { echo "lane: give PARAMS=/abs/path/params.txt"; exit 2; }
	@$(PYTHON) run_logic.py --lane $(PARAMS) --binary $(BUILD)/bench/tb_fradq --eye-binary $(BUILD)/eye/model_eye \
	  --pulses $(BUILD)/pulses.params --work $(or $(WORK),$(BUILD)/lane)
