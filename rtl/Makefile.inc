IVERILOG ?= iverilog

RTL_SOURCES := rtl/zifamp_cal_cosim.sv rtl/zifamp_cal.sv
RTL_COSIM := build/rtl/zifamp_cal_cosim.vvp

.PHONY: rtl
rtl: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCES) rtl/Makefile.inc
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s zifamp_cal_cosim -o $@ $(RTL_SOURCES)
