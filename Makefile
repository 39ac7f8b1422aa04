# natstrobedll build, tests and sign-off
CONFIG := signoff/strobe_dll.toml
FIN ?= 1.6e9

.PHONY: all tools rtl test unit signoff lock loop-full clean

all: tools rtl

tools:
	$(MAKE) -C meas all

# the logic compiles in both simulators it runs in
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/dll_ctrl.vvp rtl/dll_ctrl.sv
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/dll_ctrl.sv

unit: tools
	$(MAKE) -C meas test

signoff: all
	signoff run $(CONFIG)

test: unit signoff

# loop bench at tt, outside signoff
lock: all
	bash bench/loop tt 1.2e9
	bash bench/loop tt 1.6e9

# the whole loop on transistors, settling from the same start at tt
loop-full: all
	bash bench/loop_full tt $(FIN)

clean:
	rm -rf build
