SIGNOFF ?= signoff
CONFIG := signoff/snaptherm.toml
EXPLORE := benches/explore/explore.toml
PYTHON ?= python3
IVERILOG ?= iverilog

RTL := rtl/snaptherm_counter.sv
COSIM_SHELL := benches/cosim/snaptherm_counter_cosim.sv
DRAWN := osc ptat refs vi
GDS := $(DRAWN:%=build/layout/snaptherm_%.gds)
REDUCED := $(DRAWN:%=build/extracted/snaptherm_%_reduced.spice)

.PHONY: all rtl sim test pytest signoff pending clean counter_tb

all: rtl

# COUNTER FOR D_COSIM
rtl: build/rtl/snaptherm_counter_w100.vvp

build/rtl/snaptherm_counter_w100.vvp: $(RTL) $(COSIM_SHELL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -P snaptherm_counter_cosim.WINDOW=100 -o $@ $(COSIM_SHELL) $(RTL)

# COUNTER TESTBENCH AND RESET TEST
# Built on every run, so that a patched copy of the RTL is never tested
# through an older program.
COUNTER_TB := benches/counter/counter_tb.sv benches/counter/counter_model.sv

counter_tb:
	@mkdir -p build/counter_tb
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/counter_tb/counter_tb.vvp $(COUNTER_TB) $(RTL)
	@vvp -n build/counter_tb/counter_tb.vvp

# TYPICAL CONVERSION
sim: rtl $(REDUCED)
	$(SIGNOFF) sim $(EXPLORE) conversion --corner tt | tee build/conversion_tt.txt
	@grep -q "count=" build/conversion_tt.txt

# DRAWN CELLS
.PHONY: layout layout_png netlists
PYTHON_EXE ?= $(PYTHON)

build/layout/snaptherm_%.gds: layout/snaptherm_%.py layout/primitives.py
	$(PYTHON_EXE) $< $@

# The whole-sensor decks simulate the drawn cells from shorter netlists
# (scripts/reduce_extracted.py): each device's fingers merged back into one
# instance, dummies left out, npn13G2 self-heating off and, in the PTAT and
# thresholds cells, whose inner nets stay at DC, coupling capacitors moved to
# ground. Magic's netlists as they are made every whole-sensor deck about
# twice as slow. The extraction runs LVS.
REDUCE_ptat := --ground vss --supply avdd
REDUCE_refs := --ground vss --supply avdd

build/extracted/snaptherm_%_reduced.spice: build/layout/snaptherm_%.gds circuits/snaptherm_%.spice signoff/snaptherm_%.toml scripts/reduce_extracted.py
	$(SIGNOFF) extract signoff/snaptherm_$*.toml
	$(PYTHON) scripts/reduce_extracted.py build/extracted/snaptherm_$*.spice $@ $(REDUCE_$*)

# Both redraw and re-extract every cell, so that a patched copy of a script
# or schematic is never judged through an older file.
layout:
	$(MAKE) -B $(GDS)

netlists:
	$(MAKE) -B $(REDUCED)

layout_png: $(GDS)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/snaptherm_$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# TESTS AND WHOLE SIGN-OFF
test: rtl $(REDUCED) pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The whole sensor's configuration runs on all cores but two, and the drawn
# cells' configurations one after another on one core beside it, with make
# sim in CI on the last. More runs than cores made every ngspice run take up
# to half as much CPU time again. Each configuration writes its own log,
# printed in order once all have ended.
CONFIGS := $(CONFIG) $(foreach cell,$(DRAWN),signoff/snaptherm_$(cell).toml)
MAIN_JOBS := $(shell cores=$$(nproc); echo $$(( cores > 3 ? cores - 2 : 1 )))

signoff: rtl $(REDUCED)
	mkdir -p build/logs
	( $(SIGNOFF) run -j $(MAIN_JOBS) $(CONFIG) > build/logs/snaptherm.log 2>&1; \
	  echo $$? > build/logs/snaptherm.status ) & \
	( for cell in $(DRAWN); do \
	    $(SIGNOFF) run -j 1 signoff/snaptherm_$$cell.toml > build/logs/snaptherm_$$cell.log 2>&1; \
	    echo $$? > build/logs/snaptherm_$$cell.status; \
	  done ) & \
	wait
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

# COUNTER THROUGH THE STOCK FLOW
.PHONY: counter_flow

counter_flow:
	scripts/counter_flow

# DATASHEET FROM A SIGN-OFF RUN
# RUN names the run in the generated table, for example
# make datasheet RUN="the .ci/run of commit abc1234".
.PHONY: datasheet

datasheet:
	@test -n "$(RUN)" || { echo "make datasheet needs RUN=..."; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py build/signoff/snaptherm/spec doc
	$(PYTHON) scripts/datasheet_table.py "$(RUN)" doc/datasheet_rows.rst build/signoff

# DESIGN RUNS OUTSIDE CI
.PHONY: supply_split crossings hv_gates netlist_check pull_sweep
SPLIT_OUT := build/supply_split

# Sensing at 125 C, tt, with one block group at a time dropped to 3.0 V.
supply_split: $(REDUCED)
	mkdir -p $(SPLIT_OUT)
	$(SIGNOFF) sim $(EXPLORE) supply_split --corner tt --at temp=125 --out $(SPLIT_OUT)/nominal | tee $(SPLIT_OUT)/nominal.txt
	$(SIGNOFF) sim $(EXPLORE) supply_split --corner tt --at temp=125 --at vbg=3.0 --out $(SPLIT_OUT)/bandgap | tee $(SPLIT_OUT)/bandgap.txt
	$(SIGNOFF) sim $(EXPLORE) supply_split --corner tt --at temp=125 --at vvi=3.0 --out $(SPLIT_OUT)/vi | tee $(SPLIT_OUT)/vi.txt

# Each block's shortest bench at the crossings of the specification's ranges.
crossings: rtl $(REDUCED)
	scripts/crossings $(EXPLORE) build/crossings

# Sensing on the shortened netlists against Magic's own, at tt 27 C and
# ff_hot 125 C. Rerun whenever the shortening or a drawn cell changes.
NETLIST_OUT := build/netlist_check
NETLIST_CASES := tt:27 ff_hot:125

netlist_check: $(REDUCED)
	mkdir -p $(NETLIST_OUT)
	for case in $(NETLIST_CASES); do \
	  corner=$${case%:*}; temp=$${case#*:}; \
	  $(SIGNOFF) sim $(CONFIG) sense --corner $$corner --at temp=$$temp --out $(NETLIST_OUT)/shortened_$$corner \
	    > $(NETLIST_OUT)/shortened_$$corner.txt & \
	  $(SIGNOFF) sim $(CONFIG) sense --corner $$corner --at temp=$$temp -D netlists= --out $(NETLIST_OUT)/magic_$$corner \
	    > $(NETLIST_OUT)/magic_$$corner.txt & \
	done; wait
	$(PYTHON) scripts/compare_netlists.py $(NETLIST_OUT) $(foreach case,$(NETLIST_CASES),$(firstword $(subst :, ,$(case))))

# Force stepped across 20 MHz at tt with the reference and the counter running.
pull_sweep: rtl $(REDUCED)
	scripts/pull_sweep $(EXPLORE) build/pull_sweep tt

# Gate voltage of every sg13_hv device at ff, 3.6 V, 125 and -40 C, for the
# datasheet's device listing.
HV_OUT := build/hv_gates

hv_gates:
	mkdir -p $(HV_OUT)
	$(SIGNOFF) sim $(EXPLORE) hv_gates --corner ff_hot --schematic --out $(HV_OUT)/run > $(HV_OUT)/figures.txt; \
	status=$$?; cat $(HV_OUT)/figures.txt; exit $$status
	cat $(HV_OUT)/hv_gates.rst

clean:
	rm -rf build
