ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SRC := $(ROOT)/meas
BIN := $(ROOT)/build/bin
OBJ := $(ROOT)/build/obj/meas
CASES := $(ROOT)/tests/cases

# no host-tuned -march flag, because gcc 12 miscompiles under one on some hosts
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

.PHONY: all test clean

all: $(BIN)/dllmeas $(BIN)/test_wave $(BIN)/loopcheck $(BIN)/test_loop

test: all
	$(BIN)/test_wave $(BIN)/dllmeas $(CASES)
	mkdir -p $(ROOT)/build/test_loop
	$(BIN)/test_loop $(ROOT)/build/test_loop

$(BIN)/dllmeas: $(OBJ)/dllmeas.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_wave: $(OBJ)/test_wave.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/loopcheck: $(OBJ)/loopcheck.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_loop: $(OBJ)/test_loop.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: $(SRC)/%.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(BIN)/dllmeas $(BIN)/test_wave $(BIN)/loopcheck $(BIN)/test_loop

-include $(OBJ)/*.d
