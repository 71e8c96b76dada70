IVERILOG ?= iverilog
PYTHON ?= python3

SEARCH_SOURCES := rtl/woosa_search.sv rtl/woosa_search_cosim.sv

# position 4, candidates 0 and 1, for the whole-circuit run, which starts from an operating point with the
# bias settled and so needs only the recovery from the reset's switch pattern
SEARCH_TOP_PARAMETERS := -P "woosa_search_cosim.POSITIONS=9'b000010000" \
                         -P "woosa_search_cosim.CANDIDATES=6'b000011" \
                         -P "woosa_search_cosim.WAIT_CYCLES=32"

.PHONY: rtl logic reset-test flow

rtl: build/woosa_search_top.vvp build/woosa_search_full.vvp benches/search_cosim.inc

build/woosa_search_top.vvp: $(SEARCH_SOURCES)
	@mkdir -p build
	$(IVERILOG) -g2012 -s woosa_search_cosim $(SEARCH_TOP_PARAMETERS) -o $@ $(SEARCH_SOURCES)

build/woosa_search_full.vvp: $(SEARCH_SOURCES)
	@mkdir -p build
	$(IVERILOG) -g2012 -s woosa_search_cosim -o $@ $(SEARCH_SOURCES)

benches/search_cosim.inc: rtl/make_cosim_inc.py
	$(PYTHON) rtl/make_cosim_inc.py $@

# search logic against its behavioural model, its reset test, and the stock OpenROAD flow
logic:
	rtl/tb/run_logic.sh

reset-test:
	rtl/tb/run_reset.sh

flow:
	flow/run.sh
