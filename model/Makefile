ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SRC := $(ROOT)/model
BIN := $(ROOT)/build/bin
OBJ := $(ROOT)/build/obj/model
VL := $(OBJ)/verilated
CASES := $(ROOT)/tests/cases
RTL ?= $(ROOT)/rtl/dll_ctrl.sv
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)

# no host-tuned -march flag, because gcc 12 miscompiles under one on some hosts
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
INCLUDES := -I$(SRC) -I$(OBJ) -I$(VL) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

BLOCKS := receiver gate line adjuster pump comparator detector divider synchroniser
MODEL := params $(BLOCKS) logic loop figures
TESTS := $(basename $(notdir $(wildcard $(SRC)/test_*.cpp)))
LIBS := $(VL)/libVdll_ctrl.a $(VL)/libverilated.a -pthread

.PHONY: all test clean logic-bench test-logic-bench

all: $(BIN)/dllmodel $(BIN)/test_model $(BIN)/logic_bench

test: all test-logic-bench
	mkdir -p $(ROOT)/build/test_model
	$(BIN)/test_model $(CASES) $(ROOT)/build/test_model

# the logic bench and the unit tests of its monitor and counters
BENCH := logic_loop logic_monitor

logic-bench: $(BIN)/logic_bench $(BIN)/logic_bench_test

test-logic-bench: $(BIN)/logic_bench_test
	$(BIN)/logic_bench_test $(CASES)

$(BIN)/logic_bench: $(OBJ)/logic_bench.o $(BENCH:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(VL)/libVdll_ctrl.a | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/logic_bench.o $(BENCH:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(LIBS)

$(BIN)/logic_bench_test: $(OBJ)/logic_bench_test.o $(BENCH:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(VL)/libVdll_ctrl.a | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/logic_bench_test.o $(BENCH:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(LIBS)

$(VL)/libVdll_ctrl.a $(VL)/libverilated.a $(VL)/Vdll_ctrl.h &: $(RTL) | $(OBJ)
	rm -rf $(VL)
	verilator --cc --build -j 1 -Wno-fatal -Wno-lint -Wno-style --Mdir $(VL) \
	  --prefix Vdll_ctrl --top-module dll_ctrl $(RTL)

# state codes of the sequencer, taken from its enum
$(OBJ)/states.hpp: $(RTL) | $(OBJ)
	awk 'BEGIN { print "#pragma once"; print "namespace model::state {" } \
	  match($$0, /S_[A-Z0-9_]+ *= *[0-9]+.d[0-9]+/) { split(substr($$0, RSTART, RLENGTH), part, /[ =]+|.d/); \
	  print "constexpr int " part[1] " = " part[3] ";"; n++ } \
	  END { print "}"; if (!n) exit 1 }' $(RTL) > $@ || { rm -f $@; echo "no state enum in $(RTL)"; exit 1; }

$(BIN)/dllmodel: $(OBJ)/dllmodel.o $(MODEL:%=$(OBJ)/%.o) $(VL)/libVdll_ctrl.a | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/dllmodel.o $(MODEL:%=$(OBJ)/%.o) $(LIBS)

$(BIN)/test_model: $(TESTS:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(VL)/libVdll_ctrl.a | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(TESTS:%=$(OBJ)/%.o) $(MODEL:%=$(OBJ)/%.o) $(LIBS)

$(OBJ)/%.o: $(SRC)/%.cpp $(VL)/Vdll_ctrl.h $(OBJ)/states.hpp | $(OBJ)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -MMD -MP -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(BIN)/dllmodel $(BIN)/test_model $(BIN)/logic_bench $(BIN)/logic_bench_test

-include $(OBJ)/*.d
