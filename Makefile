# Carvox build and test

CELLS := ota cmfb bootstrap int1_bank int2_bank adder comparator references phase_driver
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONTROLLER := $(BUILD)/rtl/carvox_ctrl.vvp

.PHONY: all netlist rtl sim test unit signoff clean

all: netlist rtl

netlist: $(NETLISTS) rtl

rtl: $(CONTROLLER)

# xschem writes nothing useful without a user folder, and several copies at once need the undo
# buffer in memory.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@ (see $(@D)/$*.log)"; rm -f $@; exit 1; }

$(CONTROLLER): rtl/carvox_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The -6 dBFS tone through the whole modulator at the typical corner
sim: netlist
	signoff sim signoff/carvox.toml modulator_sine --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist unit signoff

clean:
	rm -rf $(BUILD)
