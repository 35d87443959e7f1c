PYTHON_EXE ?= /opt/eda/bin/python3

LAYOUT_GDS := build/gds/zifamp_core.gds

.PHONY: layout rules pairs
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/zifamp_core.py layout/Makefile.inc spice/zifamp_ota.spice spice/zifamp_cmfb.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/zifamp_core.py $@

rules: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) --top zifamp_core

# extracted capacitance of each differential pair, within 5 %
pairs: $(LAYOUT_GDS)
	$(SIGNOFF) extract signoff/zifamp_core.toml zifamp_core
	$(PYTHON_EXE) layout/pairs.py build/extracted/zifamp_core.spice

# the layout's picture in the documentation, redrawn by hand after a layout change
.PHONY: picture
picture: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_GDS) doc/zifamp_core.png
