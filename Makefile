PYTHON ?= /usr/bin/python3
.DEFAULT_GOAL := all
BUILD := build
RTL := $(wildcard rtl/*.sv)
COSIM := $(BUILD)/cosim

include model/model.mk
include flow/flow.mk

.PHONY: all cosim lint test unit signoff wires2 crossings clean

all: cosim model

cosim: $(COSIM)/loop_settle.vvp $(COSIM)/loop_tran.vvp

$(COSIM)/%.vvp: benches/verilog/%.v benches/verilog/preset_writer.v $(RTL)
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ $^

lint:
	verilator --lint-only -Wall --top-module adpll_logic $(RTL)

unit: model
	$(PYTHON) -m pytest -q tests
	$(MODEL_BUILD)/model_test

signoff: all
	signoff run signoff/adpll.toml

test: all unit
	signoff run signoff/adpll.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the nominal figures come from the last sign-off run where it read the same netlists, else from a run of the
# dco bench made here
WIRES2_NOMINAL ?= build/signoff/adpll
wires2: all
	signoff run wires2/adpll_wires2.toml; status=$$?; \
	if $(PYTHON) doc/wires2.py --matches $(WIRES2_NOMINAL) build/signoff/adpll_wires2; then \
		nominal=$(WIRES2_NOMINAL); \
	else \
		signoff sim signoff/adpll.toml dco || exit 1; nominal=build/signoff/adpll.sim.dco; \
	fi; \
	$(PYTHON) doc/wires2.py $$nominal build/signoff/adpll_wires2 > build/wires2_report.md || exit 1; \
	cat build/wires2_report.md; exit $$status

# the short benches at the crossed corners, each run in its own folder; a run whose bench failed leaves its log as
# BENCH.CASE.failed
crossings: all
	@mkdir -p $(BUILD)/crossings
	$(PYTHON) doc/crossings.py --cases | while read case corner at; do \
		for bench in pd spine model; do \
			result=$(BUILD)/crossings/$$bench.$$case; rm -rf $$result.*; \
			signoff sim signoff/adpll.toml $$bench --corner $$corner $$at --out $$result.run \
				< /dev/null > $$result.log 2>&1; \
			values=$$result.run/spec/values.csv; \
			if [ "$$(wc -l < $$values 2>/dev/null || echo 0)" -gt 1 ]; then cp $$values $$result.csv; \
			else mv $$result.log $$result.failed; fi; \
		done; \
	done
	$(PYTHON) doc/crossings.py $(BUILD)/crossings > $(BUILD)/crossings_report.md; status=$$?; \
	cat $(BUILD)/crossings_report.md; exit $$status

clean:
	rm -rf $(BUILD)
