PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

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

# whole circuit at tt, then the plot of its first fixed-seed mismatch sample, which has an offset to trim
demo: venv rtl layout
	$(SIGNOFF) sim signoff/zifamp.toml function --corner tt --samples 2
	$(PYTHON) doc/plot_function.py build/signoff/zifamp.sim.function/spec/function/tt_sample_1/function_tt.dat doc/function_tt.png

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
