# natstrobedll build, tests and sign-off
CONFIG := signoff/strobe_dll.toml
FIN ?= 1.6e9

.PHONY: all tools rtl model test unit signoff lock loop-crossings loop-full duty-mismatch-sweep bias-mismatch clean

all: tools rtl model

tools:
	$(MAKE) -C meas all

# the logic compiles in both simulators it runs in
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/dll_ctrl.vvp rtl/dll_ctrl.sv
	verilator --lint-only -Wall rtl/dll_ctrl.sv

model: rtl
	$(MAKE) -C model all

unit: tools rtl model
	$(MAKE) -C meas test
	$(MAKE) -C model test
	bash bench/logic/reset_check
	bash bench/run_deck_test
	bash bench/dcc_cmp_test
	bash bench/cpu_sum_test
	bash bench/ngrun_test
	bash bench/standby_line_test
	bash tools/duty_sweep_summary_test

signoff: all
	signoff run $(CONFIG)

test: unit signoff

# loop bench at tt, outside signoff
lock: all
	bash bench/loop tt 1.2e9
	bash bench/loop tt 1.6e9

# loop bench at two crossings, outside signoff
loop-crossings: all
	bash bench/loop ss_cold 1.6e9
	bash bench/loop ff_hot 1.2e9

# the whole loop on transistors, settling from the same start at tt
loop-full: all
	bash bench/loop_full tt $(FIN)

# the duty bench at tt over 24 seeds beyond the six of CI, every seed at all four cases
SWEEP_SEEDS ?= $(shell seq 7 30)
duty-mismatch-sweep: all
	DUTY_MODE=mismatch DUTY_EVERY_CASE=1 DUTY_SEEDS="$(SWEEP_SEEDS)" bash bench/duty tt

# bias outputs over fixed seeds of the block's own threshold offsets, outside signoff
bias-mismatch: tools
	bash bench/bias_mismatch tt 60

clean:
	rm -rf build
