# ------------------------------------------------------------------
# rtl.mk: lane logic library, reset test and logic bench
# ------------------------------------------------------------------
VERILATOR   ?= verilator
YOSYS       ?= yosys
PYTHON      ?= python3
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl

.PHONY: rtl rtl-lint reset-test logic-bench

# ---------------------------------------------------------------- Verilated library
rtl: $(RTL_BUILD)/librx_logic.so

$(RTL_BUILD)/librx_logic.so: $(RTL_SOURCES) tb/rx_logic_api.cpp rtl/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module rx_logic \
	  -Mdir $(RTL_BUILD)/verilated -CFLAGS -fPIC -LDFLAGS -shared \
	  -o ../librx_logic.so $(RTL_SOURCES) tb/rx_logic_api.cpp

# ---------------------------------------------------------------- lint and synthesis
# Any Verilator or Yosys warning fails the target.
rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module rx_logic $(RTL_SOURCES)
	$(YOSYS) -q -e '.*' -p "read_slang $(RTL_SOURCES); synth -top rx_logic"

# ---------------------------------------------------------------- benches
reset-test:
	bash tb/reset.sh

logic-bench: rtl sw
	$(PYTHON) tb/logic.py
