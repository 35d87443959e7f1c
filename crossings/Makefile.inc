CROSSINGS_JOBS ?= 2

.PHONY: crossings

# each block's shortest bench at the crossing corners, outside CI; a miss is written down and fails the target
crossings: venv
	$(PYTHON) crossings/crossings.py --out doc/crossings.md -j $(CROSSINGS_JOBS)
