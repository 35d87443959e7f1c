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

# the same logic as a Verilator library for d_cosim, which runs it in ngspice's own thread; the long
# tracking records of the model use it. vlnggen names its library .so in the folder it runs in
$(RTL_VERILATED): $(RTL_SOURCES) rtl/Makefile.inc
	@rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cd build/rtl/verilator && $(NGSPICE) vlnggen -- -Wall --top-module zifamp_cal_cosim $(addprefix $(CURDIR)/,$(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f build/rtl/verilator/.so || { tail -n 20 build/rtl/verilator/vlnggen.log >&2; echo "vlnggen built no library" >&2; exit 1; }
	mv build/rtl/verilator/.so $@
