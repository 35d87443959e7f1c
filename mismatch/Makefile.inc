.PHONY: mismatch

# fixed-seed mismatch runs outside CI, about 35 minutes with -j 2
mismatch: venv rtl
	$(PYTHON) mismatch/report.py --out build/mismatch -j 2
