ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SRC := $(ROOT)/meas
BIN := $(ROOT)/build/bin
OBJ := $(ROOT)/build/obj/meas
CASES := $(ROOT)/tests/cases

# no host-tuned -march flag, because gcc 12 miscompiles under one on some hosts
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

.PHONY: all test clean

all: $(BIN)/dllmeas $(BIN)/test_wave $(BIN)/loopcheck $(BIN)/test_loop $(BIN)/tapmeas $(BIN)/test_tap

test: all
	$(BIN)/test_wave $(BIN)/dllmeas $(CASES)
	mkdir -p $(ROOT)/build/test_loop
	$(BIN)/test_loop $(ROOT)/build/test_loop
	$(BIN)/test_tap $(BIN)/tapmeas $(CASES)

$(BIN)/dllmeas: $(OBJ)/dllmeas.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_wave: $(OBJ)/test_wave.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/loopcheck: $(OBJ)/loopcheck.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_loop: $(OBJ)/test_loop.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/tapmeas: $(OBJ)/tapmeas.o $(OBJ)/tap.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_tap: $(OBJ)/test_tap.o $(OBJ)/tap.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: $(SRC)/%.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(BIN)/dllmeas $(BIN)/test_wave $(BIN)/loopcheck $(BIN)/test_loop $(BIN)/tapmeas $(BIN)/test_tap

-include $(OBJ)/*.d

all: $(BIN)/dutycheck $(BIN)/test_duty
test: test-duty
clean: clean-duty
.PHONY: test-duty clean-duty

$(BIN)/dutycheck: $(OBJ)/dutycheck.o $(OBJ)/duty.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_duty: $(OBJ)/test_duty.o $(OBJ)/duty.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-duty: $(BIN)/dutycheck $(BIN)/test_duty
	mkdir -p $(ROOT)/build/test_duty
	$(BIN)/test_duty $(BIN)/dutycheck $(CASES) $(ROOT)/build/test_duty

clean-duty:
	rm -f $(BIN)/dutycheck $(BIN)/test_duty

all: $(BIN)/powermeas $(BIN)/test_power
test: test-power
clean: clean-power
.PHONY: test-power clean-power

$(BIN)/powermeas: $(OBJ)/powermeas.o $(OBJ)/power.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_power: $(OBJ)/test_power.o $(OBJ)/power.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-power: $(BIN)/powermeas $(BIN)/test_power
	$(BIN)/test_power $(BIN)/powermeas $(CASES)

clean-power:
	rm -f $(BIN)/powermeas $(BIN)/test_power

all: $(BIN)/standbycheck $(BIN)/test_standby
test: test-standby
clean: clean-standby
.PHONY: test-standby clean-standby

$(BIN)/standbycheck: $(OBJ)/standbycheck.o $(OBJ)/standby.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_standby: $(OBJ)/test_standby.o $(OBJ)/standby.o $(OBJ)/loop.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-standby: $(BIN)/standbycheck $(BIN)/test_standby
	$(BIN)/test_standby $(BIN)/standbycheck $(CASES)

clean-standby:
	rm -f $(BIN)/standbycheck $(BIN)/test_standby

all: $(BIN)/biascheck $(BIN)/test_bias
test: test-bias
clean: clean-bias
.PHONY: test-bias clean-bias

$(BIN)/biascheck: $(OBJ)/biascheck.o $(OBJ)/bias.o $(OBJ)/duty.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/test_bias: $(OBJ)/test_bias.o $(OBJ)/bias.o $(OBJ)/duty.o $(OBJ)/wave.o | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-bias: $(BIN)/biascheck $(BIN)/test_bias
	$(BIN)/test_bias $(BIN)/biascheck $(CASES)

clean-bias:
	rm -f $(BIN)/biascheck $(BIN)/test_bias
