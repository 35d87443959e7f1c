PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# the kit is checked before any tool starts, for the targets that simulate or draw
KIT_GOALS := all demo test layout review-cases crossings mismatch datasheet
ifneq ($(filter $(KIT_GOALS),$(if $(MAKECMDGOALS),$(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds the IHP SG13G2 kit (ihp-sg13g2))
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no IHP SG13G2 kit (ihp-sg13g2/libs.tech))
endif
endif

.PHONY: all venv demo test review-cases clean

all: venv rtl model sizing layout

sizing: venv

include rtl/Makefile.inc
include model/Makefile.inc
include sizing/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc
include mismatch/Makefile.inc
include flow/Makefile.inc
include doc/Makefile.inc

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole circuit at tt, then the plot of its first fixed-seed mismatch sample, which has an offset to trim.
# signoff/zifamp.toml loads the model's osdi in every run, so the demo builds it too
demo: venv rtl model layout
	$(SIGNOFF) sim signoff/zifamp.toml function --corner tt --samples 2
	$(PYTHON) doc/plot_function.py build/signoff/zifamp.sim.function/spec/function/tt_sample_1/function_tt.dat doc/function_tt.png
	@echo "make demo wrote doc/function_tt.png from build/signoff/zifamp.sim.function/spec/function/tt_sample_1"

test: venv rtl model layout rules pairs
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# cases from the design review, recorded in doc/review_cases.md
review-cases: venv rtl layout
	$(PYTHON) tests/review_cases.py --out doc/review_cases.md

clean:
	rm -rf build
