# SAR LOGIC FOR D_COSIM
IVERILOG ?= iverilog

SAR_BUILD := build/sar
SAR_RTL   := rtl/sar_cosim.sv rtl/sar.sv rtl/sar_clock_gate.sv
SAR_VVP   := $(SAR_BUILD)/sar.vvp

.PHONY: sar sar-tb sar-clean

sar: $(SAR_VVP)

$(SAR_VVP): $(SAR_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_cosim -o $@ $(SAR_RTL)

# TESTBENCH AND RESET TEST
sar-tb:
	bash benches/sar/run.sh

sar-clean:
	rm -rf $(SAR_BUILD)
