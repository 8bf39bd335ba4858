SHELL := /bin/bash
BUILD := ../build/logic
RTL := core.sv regs.sv seq.sv prbs7.sv meter.sv offset_cal.sv lms.sv centre.sv word_lock.sv \
       eye_scan.sv tx_gear.sv rx_gear.sv gray_fifo.sv sync2.sv reset_sync.sv
BENCHES := prbs7 fifo rx_gear offset_cal train
VERILATOR := verilator --binary --timing --timescale 1ps/1ps -Wno-fatal -O1 -j 1

.PHONY: all lint synth benches reset clean $(BENCHES:%=bench-%)

all: lint synth benches reset

lint:
	verilator --lint-only -Wall --top-module core $(RTL)

# any latch fails the check; the log is kept under build
synth:
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL) --top core; synth -top core; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat"
	@! grep -q -i "latch inferred" $(BUILD)/synth.log

benches: $(BENCHES:%=bench-%)

$(BENCHES:%=bench-%): bench-%:
	@mkdir -p $(BUILD)/$*
	$(VERILATOR) --Mdir $(BUILD)/$* --top-module $*_tb -o $*_tb tb/$*_tb.sv $(RTL) > $(BUILD)/$*/build.log 2>&1 \
	    || { cat $(BUILD)/$*/build.log; exit 1; }
	$(BUILD)/$*/$*_tb

# the figure is for signoff; here any unknown output fails
reset:
	@mkdir -p $(BUILD)
	set -o pipefail; python3 ../benches/reset/run.py | tee $(BUILD)/reset.out
	grep -q "^unknown_outputs = 0$$" $(BUILD)/reset.out

clean:
	rm -rf $(BUILD)
