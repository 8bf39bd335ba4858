ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD := $(ROOT)/build/logic/bench
MODEL := model_pkg.sv channel.sv ctle.sv vref_dac.sv dfe_sum.sv slicer.sv strobe_path.sv \
         deserialiser.sv transmitter.sv prbs7_checker.sv afe_model.sv dram_model.sv
RTL := core.sv regs.sv seq.sv prbs7.sv meter.sv offset_cal.sv lms.sv centre.sv word_lock.sv \
       eye_scan.sv tx_gear.sv rx_gear.sv gray_fifo.sv sync2.sv reset_sync.sv
MODEL_DIR ?= $(ROOT)/model
SOURCES := $(addprefix $(MODEL_DIR)/,$(MODEL)) $(addprefix $(ROOT)/rtl/,$(RTL)) $(ROOT)/benches/logic/logic_tb.sv

.PHONY: bench

bench: $(BUILD)/Vlogic_tb

# the logic carries no time unit, so it takes the model's 1ps/1fs
$(BUILD)/Vlogic_tb: $(SOURCES)
	@mkdir -p $(BUILD)
	verilator --binary --timing --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
	  --build-jobs 2 -O3 --Mdir $(BUILD) --top-module logic_tb -o Vlogic_tb $(SOURCES) > $(BUILD).log 2>&1 \
	  || { cat $(BUILD).log; exit 1; }
