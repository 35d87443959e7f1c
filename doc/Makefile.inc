DATASHEET_BUILD ?= build
DATASHEET_SIMS := build/datasheet
DATASHEET_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: datasheet

# curves that no row needs, at tt, then the datasheet from the last signoff run in DATASHEET_BUILD, which
# must be named: make datasheet DATASHEET_RUN="CI run of commit abc1234"
datasheet: venv rtl layout
	@test -n "$(DATASHEET_RUN)" || { echo 'name the signoff run: make datasheet DATASHEET_RUN="CI run of commit abc1234"' >&2; exit 1; }
	$(SIGNOFF) sim signoff/zifamp.toml rejection --corner tt --samples 10 -j 2 --out $(DATASHEET_SIMS)/rejection
	$(SIGNOFF) sim signoff/zifamp.toml hd3sweep --corner tt -j 1 --out $(DATASHEET_SIMS)/hd3sweep
	$(PYTHON) doc/datasheet.py $(DATASHEET_BUILD) --label "$(DATASHEET_RUN)" --sims $(DATASHEET_SIMS) \
		--sims-label "signoff sim runs of commit $(DATASHEET_COMMIT) at tt by make datasheet" $(DATASHEET_FLAGS)
