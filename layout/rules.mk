.PHONY: rules

CORE_GDS ?= build/gds/zifamp_core.gds

rules: venv
	$(PYTHON) layout/rules.py $(CORE_GDS) --top zifamp_core
