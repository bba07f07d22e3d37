CELLS := rx_term ctle slicer mon_slicer ladder demux dco phase_sel cml2cmos div2 bias
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a writable home of its own, also in CI where HOME may be empty
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
PYTHON ?= python3

.PHONY: all netlists lane lane_short channel test unit rtl-test signoff pending sweep plots clean

all: netlists

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/xschem $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

lane: netlists
	signoff sim signoff/eyemap.toml lane --corner tt

lane_short: netlists
	signoff sim signoff/eyemap.toml lane_short --corner tt

channel:
	signoff sim signoff/eyemap.toml channel

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tb/run_eye_mem.sh $(BUILD)/tb

signoff: netlists
	signoff run signoff/eyemap.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit rtl-test signoff pending

sweep: netlists
	$(PYTHON) tools/sweep_codes.py tt

plots:
	$(PYTHON) tools/plot_channel.py

clean:
	rm -rf $(BUILD)
