SIGNOFF ?= signoff
CONFIG := signoff/snaptherm.toml
PYTHON ?= python3
IVERILOG ?= iverilog

RTL := rtl/snaptherm_counter.sv
COSIM_SHELL := benches/cosim/snaptherm_counter_cosim.sv

.PHONY: all rtl benches sim test pytest signoff pending clean

all: rtl

# COUNTER FOR D_COSIM
rtl: build/rtl/snaptherm_counter_w100.vvp

build/rtl/snaptherm_counter_w100.vvp: $(RTL) $(COSIM_SHELL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -P snaptherm_counter_cosim.WINDOW=100 -o $@ $(COSIM_SHELL) $(RTL)

# TYPICAL CONVERSION
sim: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt | tee build/conversion_tt.txt
	@grep -q "count=" build/conversion_tt.txt

# TESTS AND WHOLE SIGN-OFF
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# GENERATED BENCH DECKS
benches: benches/comparator.sp benches/osc_core.sp

benches/comparator.sp: scripts/gen_comparator_bench.py
	$(PYTHON) $< $@

benches/osc_core.sp: scripts/gen_osc_core_bench.py
	$(PYTHON) $< $@
