IVERILOG ?= iverilog
NGSPICE ?= ngspice

RTL_SOURCES := rtl/zifamp_cal_cosim.sv rtl/zifamp_cal.sv
RTL_COSIM := build/rtl/zifamp_cal_cosim.vvp
RTL_VERILATED := build/rtl/zifamp_cal_cosim.so

.PHONY: rtl
rtl: $(RTL_COSIM) $(RTL_VERILATED)

$(RTL_COSIM): $(RTL_SOURCES) rtl/Makefile.inc
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s zifamp_cal_cosim -o $@ $(RTL_SOURCES)

# Verilator build for d_cosim, which unlike Icarus can run again after a reset in one ngspice process.
# vlnggen names its library after the first .v source, and there is none, so it writes .so
$(RTL_VERILATED): $(RTL_SOURCES) rtl/Makefile.inc
	rm -rf build/rtl/verilator
	@mkdir -p build/rtl/verilator
	cd build/rtl/verilator && $(NGSPICE) vlnggen -- --top-module zifamp_cal_cosim $(addprefix $(CURDIR)/,$(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f build/rtl/verilator/.so || { cat build/rtl/verilator/vlnggen.log; exit 1; }
	mv build/rtl/verilator/.so $@
