IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: rtl logic-bench reset-test

rtl: $(RTL_BUILD)/adc_ctl.vvp $(RTL_BUILD)/adc_ctl_wake.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/adc_ctl.vvp: rtl/sar_controller.sv rtl/adc_ctl.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(RTL_BUILD)/adc_ctl_wake.vvp: rtl/sar_controller.sv rtl/adc_ctl.sv tb/adc_ctl_wake.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(RTL_BUILD)/tb_sar_controller.vvp: rtl/sar_controller.sv tb/tb_sar_controller.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(RTL_BUILD)/tb_reset.vvp: rtl/sar_controller.sv tb/tb_reset.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

logic-bench: $(RTL_BUILD)/tb_sar_controller.vvp
	$(VVP) -n $<

reset-test: $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $<
