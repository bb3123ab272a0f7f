PYTHON ?= /usr/bin/python3
.DEFAULT_GOAL := all
BUILD := build
RTL := $(wildcard rtl/*.sv)
COSIM := $(BUILD)/cosim

include model/model.mk
include flow/flow.mk

.PHONY: all cosim lint test unit signoff clean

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

clean:
	rm -rf $(BUILD)
