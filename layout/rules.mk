.PHONY: rules

CORE_GDS ?= $(LAYOUT_GDS)

rules: venv $(LAYOUT_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS) --top zifamp_core
