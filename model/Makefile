ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/model
CORNER ?= tt
TEMP ?=
BITS ?= 2000000
SCAN_BITS ?= 20000
DUTY ?= 0.48
SOURCES := model_pkg.sv channel.sv ctle.sv vref_dac.sv dfe_sum.sv slicer.sv strobe_path.sv \
           deserialiser.sv transmitter.sv prbs7_checker.sv afe_model.sv dram_model.sv tb_link.sv
RUN := $(BUILD)/$(CORNER)$(if $(TEMP),_$(TEMP))
ARGS = +params=$(RUN)/params.txt +bits=$(BITS) +scan_bits=$(SCAN_BITS) +strobe_duty=$(DUTY)

.PHONY: selftest selftest9 selftest3 params tables budget

selftest: selftest9 selftest3

selftest9 selftest3: selftest%: $(BUILD)/tb_link/Vtb_link $(RUN)/read9.txt
	$(BUILD)/tb_link/Vtb_link $(ARGS) +channel=$* +read_pulse=$(RUN)/read$*.txt \
	  +write_pulse=$(RUN)/write$*.txt +strobe_table=$(RUN)/strobe$*.txt > $(RUN)/selftest$*.txt; \
	  status=$$?; cat $(RUN)/selftest$*.txt; exit $$status

$(BUILD)/tb_link/Vtb_link: $(addprefix $(ROOT)/model/,$(SOURCES))
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-ZERODLY -Wno-PINCONNECTEMPTY -Wno-SYNCASYNCNET -Wno-UNUSEDSIGNAL \
	  --build-jobs 2 -O3 --Mdir $(BUILD)/tb_link --top-module tb_link -o Vtb_link \
	  $(addprefix $(ROOT)/model/,$(SOURCES))

params: $(RUN)/params.txt
tables: $(RUN)/read9.txt

$(RUN)/params.txt: $(ROOT)/model/params.py
	python3 $(ROOT)/model/params.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --out $@

$(RUN)/read9.txt: $(RUN)/params.txt $(ROOT)/model/pulse.py
	python3 $(ROOT)/model/pulse.py --params $< --out $(RUN) --corner $(CORNER)

budget: $(RUN)/params.txt
	python3 $(ROOT)/model/budget.py --params $<
