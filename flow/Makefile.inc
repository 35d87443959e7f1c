.PHONY: flow
flow:
	$(PYTHON_BASE) flow/run_flow.py --work build/flow
