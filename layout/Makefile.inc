PYTHON_EXE ?= /opt/eda/bin/python3

LAYOUT_GDS := build/gds/zifamp_core.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/zifamp_core.py layout/Makefile.inc
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/zifamp_core.py $@
