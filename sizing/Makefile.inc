.PHONY: sizing

sizing:
	$(PYTHON) -m sizing.devices
	$(PYTHON) -m sizing.sizes
