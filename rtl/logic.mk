IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
RTL_BUILD := build/rtl
LOGIC_VECTORS := $(RTL_BUILD)/logic_vectors

.PHONY: rtl logic-bench reset-test

rtl: $(RTL_BUILD)/adc_ctl.vvp $(RTL_BUILD)/adc_ctl_wake.vvp

$(RTL_BUILD):
	mkdir -p $@

# the ramp's controller records the weights that it stores, for the agreement bench
$(RTL_BUILD)/adc_ctl.vvp: rtl/sar_controller.sv rtl/adc_ctl.sv tb/adc_ctl_record.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s adc_ctl_record -o $@ $^

$(RTL_BUILD)/adc_ctl_wake.vvp: rtl/sar_controller.sv rtl/adc_ctl.sv tb/adc_ctl_wake.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(RTL_BUILD)/tb_sar_controller.vvp: rtl/sar_controller.sv tb/tb_model_vectors.sv tb/tb_sar_controller.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_sar_controller -o $@ $^

$(RTL_BUILD)/tb_reset.vvp: rtl/sar_controller.sv tb/tb_reset.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# the vectors are written again at every run, so they always follow the model
logic-bench: $(RTL_BUILD)/tb_sar_controller.vvp
	$(PYTHON) -m rhinocal.logic_vectors $(LOGIC_VECTORS)
	$(VVP) -n $< +vectors=$(LOGIC_VECTORS)/model_vectors.txt

reset-test: $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $<
