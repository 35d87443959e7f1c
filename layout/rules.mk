.PHONY: rules

CORE_GDS ?= $(LAYOUT_GDS)

rules: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS) --top zifamp_core
