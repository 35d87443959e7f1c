PYTHON_EXE ?= /opt/eda/bin/python3

LAYOUT_GDS := build/gds/zifamp_core.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/zifamp_core.py layout/Makefile.inc spice/zifamp_ota.spice spice/zifamp_cmfb.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/zifamp_core.py $@
