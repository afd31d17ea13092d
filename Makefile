PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sequencer cosim test macro current pending clean

all: netlists sequencer cosim

# Netlists that a script types out
netlists:
	$(PYTHON) cells/top/array.py
	$(PYTHON) cells/dac.py
	$(PYTHON) cells/colmux.py
	$(PYTHON) bench/macro/netlists.py

# Gate netlist and its SPICE subcircuit
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv flow/synth.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c flow/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $@

# Sequencer and host for d_cosim. The clock gates use the kit's own functional models.
cosim: build/cosim/macro_host.vvp build/cosim/macro_dry.vvp

build/cosim/macro_host.vvp: bench/cosim/macro_host.sv rtl/sequencer.sv
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v rtl/sequencer.sv bench/cosim/macro_host.sv

# The same host under a clock of its own, for the length of a macro run
build/cosim/macro_dry.vvp: bench/cosim/macro_dry.sv bench/cosim/macro_host.sv rtl/sequencer.sv
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s macro_dry -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v rtl/sequencer.sv bench/cosim/macro_host.sv \
	  bench/cosim/macro_dry.sv

# The whole macro at typical, with its records
macro: cosim
	signoff sim signoff/nencell.toml macro --corner tt --samples 2 -j 2 --out build/signoff/macro
	@for log in build/signoff/macro/spec/macro/tt_sample_*/command.log; do echo "== $$log"; cat $$log; done

# The grading-current deck, too long for CI, with its output recorded whether it passes or not
current: sequencer
	mkdir -p doc/records
	-signoff sim records/current.toml current --corner tt -j 1 --out build/signoff/current > build/current.out 2>&1
	{ echo "make current, $$(date -u +%Y-%m-%d), schematic"; cat build/current.out; \
	  grep -h "idd_ua\|varr_mv" build/signoff/current/spec/current/tt/run.log; } > doc/records/current.txt
	cat doc/records/current.txt

# Unit tests, then every configuration's sign-off, then the open items
test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/sequencer build/cosim
