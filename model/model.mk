MODEL_BUILD := build/model
MODEL_RTL := $(sort $(wildcard rtl/*.sv))
MODEL_LIBRARY := params config loop analysis runs step
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel
VERILATOR ?= verilator
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

MODEL_LOGIC := $(MODEL_BUILD)/logic/Vadpll_logic__ALL.a
MODEL_OBJECTS := $(MODEL_LIBRARY:%=$(MODEL_BUILD)/obj/%.o)
MODEL_LINK = $(MODEL_OBJECTS) $(MODEL_LOGIC) $(MODEL_BUILD)/logic/libverilated.a -pthread

$(MODEL_LOGIC): $(MODEL_RTL)
	rm -rf $(MODEL_BUILD)/logic
	mkdir -p $(MODEL_BUILD)/logic
	$(VERILATOR) --cc --build -O3 --top-module adpll_logic -Wno-fatal --Mdir $(MODEL_BUILD)/logic \
		-CFLAGS "-std=c++17 -O2" $(MODEL_RTL)

# the logic's header is generated, so every object waits for the Verilated build
$(MODEL_BUILD)/obj/%.o: model/%.cpp model/*.h $(MODEL_LOGIC)
	mkdir -p $(MODEL_BUILD)/obj
	$(CXX) $(MODEL_CXXFLAGS) -I$(MODEL_BUILD)/logic -isystem $(VERILATOR_INCLUDE) \
		-isystem $(VERILATOR_INCLUDE)/vltstd -c -o $@ $<

$(MODEL_BUILD)/obj/bench.o: tests/logic/bench.cpp model/*.h $(MODEL_LOGIC)
	mkdir -p $(MODEL_BUILD)/obj
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_BUILD)/adpll_model: $(MODEL_BUILD)/obj/main.o $(MODEL_OBJECTS)
	$(CXX) -o $@ $< $(MODEL_LINK)

$(MODEL_BUILD)/logic_bench: $(MODEL_BUILD)/obj/bench.o $(MODEL_OBJECTS)
	$(CXX) -o $@ $< $(MODEL_LINK)

$(MODEL_BUILD)/model_test: $(MODEL_BUILD)/obj/model_test.o $(MODEL_OBJECTS)
	$(CXX) -o $@ $< $(MODEL_LINK)

.PHONY: model model-test logic-bench
model: $(MODEL_BUILD)/adpll_model $(MODEL_BUILD)/logic_bench $(MODEL_BUILD)/model_test

model-test: $(MODEL_BUILD)/model_test
	$(MODEL_BUILD)/model_test

logic-bench: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench tests/cases/model_tt_plan.txt
