FLOW_BUILD ?= build/flow

.PHONY: flow

flow:
	$(PYTHON) benches/mode_flow.py $(FLOW_BUILD)
