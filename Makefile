# Carvox build and test

CELLS := ota cmfb bootstrap int1_bank int2_bank adder comparator references phase_driver
PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONTROLLER := $(BUILD)/rtl/carvox_ctrl.vvp
MODEL := $(BUILD)/model/carvox_run
MODEL_SOURCES := rtl/carvox_ctrl.sv model/carvox_model.sv model/carvox_run.sv
FULL_SCALE := $(shell sed -n 's/^\.param full_scale = *//p' benches/full_scale.inc)
DRAWN := ota bootstrap comparator int1_bank int2_bank adder
LAYOUT := $(DRAWN:%=$(BUILD)/layout/%.gds)
BANKS := int1_bank int2_bank adder

.PHONY: all netlist rtl model model-sweep model-spectrum layout picture plots plot-loop-gain plot-sweep plot-spectrum plot-loop-nodes sim test unit signoff crossings clean

all: netlist rtl layout model

netlist: $(NETLISTS) rtl

rtl: $(CONTROLLER)

# The loop model with the controller, in Verilator, which runs it a hundred times faster than Icarus
# with the same codes. Every delay of the run is a multiple of a femtosecond, so the precision is set
# to match.
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) benches/full_scale.inc
	@test -n "$(FULL_SCALE)" || { echo "benches/full_scale.inc gives no full scale"; exit 1; }
	@mkdir -p $(@D)
	rm -rf $(BUILD)/model/verilated
	verilator --binary -O2 --top-module carvox_run --timescale-override 1ns/1fs -Wno-fatal -Wno-lint \
	  -Wno-style -DCARVOX_FULL_SCALE=$(FULL_SCALE) --Mdir $(BUILD)/model/verilated -o carvox_run $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
	  || { tail -20 $(BUILD)/model/verilator.log; exit 1; }
	cp $(BUILD)/model/verilated/carvox_run $@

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

# The drawn cells, each by its own script with Magic's device generators. Magic does not fail on a
# Tcl error in batch mode, so the script's last line is looked for in the log.
layout: $(LAYOUT)

$(BUILD)/layout/%.gds: layout/%.tcl layout/array_common.tcl layout/array_routing.tcl layout/switch_rows.tcl layout/descents.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(@D)/$*.log 2>&1
	@grep -q '^$*: written' $(@D)/$*.log && test -s $@ || { tail -20 $(@D)/$*.log; echo "layout/$*.tcl did not finish (see $(@D)/$*.log)"; rm -f $@; exit 1; }

# Pictures of the layouts for the design notes
picture: $(LAYOUT)
	$(LAYOUT_PYTHON) layout/ota_png.py $(BUILD)/layout/ota.gds $(BUILD)/layout/ota_pair.txt doc/ota_layout.png doc/ota_pair.png
	$(LAYOUT_PYTHON) layout/cell_png.py $(BUILD)/layout/bootstrap.gds bootstrap doc/bootstrap_layout.png
	$(LAYOUT_PYTHON) layout/cell_png.py $(BUILD)/layout/comparator.gds comparator doc/comparator_layout.png \
	  --labels $(BUILD)/layout/comparator_inputs.txt --closeup doc/comparator_inputs.png
	for bank in $(BANKS); do \
	  $(LAYOUT_PYTHON) layout/bank_png.py $(BUILD)/layout/$$bank.gds $(BUILD)/layout/$${bank}_units.txt doc/$${bank}_layout.png || exit 1; \
	done

# Plots for the datasheet
# The loop gain comes from one ota_ac run at tt, made here. The SNDR sweep and the spectrum come from
# the model's runs, make model-sweep and make model-spectrum, which must have been made first.
PLOTS := $(BUILD)/plots
MODEL_RUNS := $(BUILD)/model
LOOP_RUN := $(PLOTS)/ota_ac/spec/ota_ac/tt
SWEEPS = $(sort $(wildcard $(MODEL_RUNS)/sweep_*.csv))
SPECTRUM_CORNER ?= tt

plots: plot-loop-gain plot-sweep plot-spectrum

plot-loop-gain: doc/ota_loop_gain.png

# signoff sim fails whenever a row misses, and ota_flicker does, so the run is judged by the two files
# it must leave.
$(LOOP_RUN)/loop_int1.txt: benches/ota_ac.sp signoff/carvox.toml $(NETLISTS) $(LAYOUT)
	@mkdir -p $(PLOTS)
	rm -f $(LOOP_RUN)/loop_int1.txt $(LOOP_RUN)/loop_int2.txt
	-signoff sim signoff/carvox.toml ota_ac --corner tt -j 1 --out $(PLOTS)/ota_ac > $(PLOTS)/ota_ac.log 2>&1
	@test -s $(LOOP_RUN)/loop_int1.txt && test -s $(LOOP_RUN)/loop_int2.txt || { tail -20 $(PLOTS)/ota_ac.log; echo "ota_ac left no loop-gain files (see $(PLOTS)/ota_ac.log)"; exit 1; }

doc/ota_loop_gain.png: $(LOOP_RUN)/loop_int1.txt doc/plot_loop_gain.py doc/plotting.py
	$(PYTHON) doc/plot_loop_gain.py $(LOOP_RUN) --out $@

plot-sweep:
	@test -n "$(SWEEPS)" || { echo "no $(MODEL_RUNS)/sweep_*.csv; make model-sweep writes them"; exit 1; }
	$(PYTHON) doc/plot_sweep.py $(SWEEPS) --out doc/model_sndr_sweep.png

# The loop's inner nodes over one modulator_dc_negative run at LOOP_CORNER, for the design notes
LOOP_CORNER ?= tt
LOOP_NODES := $(PLOTS)/loop_$(LOOP_CORNER)/spec/modulator_dc_negative/$(LOOP_CORNER)

plot-loop-nodes: $(NETLISTS) $(LAYOUT) $(CONTROLLER)
	@mkdir -p $(PLOTS)
	rm -f $(LOOP_NODES)/loop.txt
	-signoff sim signoff/carvox.toml modulator_dc_negative --corner $(LOOP_CORNER) -j 1 --out $(PLOTS)/loop_$(LOOP_CORNER) > $(PLOTS)/loop_$(LOOP_CORNER).log 2>&1
	@test -s $(LOOP_NODES)/loop.txt || { tail -20 $(PLOTS)/loop_$(LOOP_CORNER).log; echo "modulator_dc_negative left no loop.txt (see $(PLOTS)/loop_$(LOOP_CORNER).log)"; exit 1; }
	$(PYTHON) doc/plot_loop_nodes.py $(LOOP_NODES) --title "-0.5 FS at $(LOOP_CORNER)" --out doc/loop_nodes_$(LOOP_CORNER).png

plot-spectrum:
	@test -s $(MODEL_RUNS)/codes_tone_$(SPECTRUM_CORNER).txt || { echo "no $(MODEL_RUNS)/codes_tone_$(SPECTRUM_CORNER).txt; make model-spectrum writes it"; exit 1; }
	$(PYTHON) doc/plot_spectrum.py $(MODEL_RUNS)/codes_tone_$(SPECTRUM_CORNER).txt --out doc/model_spectrum.png

# Model records for the datasheet
# Each corner's parameters come from one run of the model bench, which simulates the blocks there.
# SNDR is then swept over the input amplitude with those parameters, and the spectrum is the bench's
# own -6 dBFS record at tt.
MODEL_CORNERS := tt ss ff

$(MODEL_RUNS)/%.params: $(NETLISTS) $(LAYOUT) $(MODEL) benches/model.sh benches/model_parts.sh
	@mkdir -p $(MODEL_RUNS)
	rm -f $@
	-signoff sim signoff/carvox.toml model --corner $* -j 1 --out $(MODEL_RUNS)/sim_$* > $(MODEL_RUNS)/sim_$*.log 2>&1
	@test -s $(MODEL_RUNS)/sim_$*/spec/model/$*/model.params || { tail -20 $(MODEL_RUNS)/sim_$*.log; echo "the model bench at $* left no parameter file"; exit 1; }
	cp $(MODEL_RUNS)/sim_$*/spec/model/$*/codes_all.txt $(MODEL_RUNS)/codes_tone_$*.txt
	cp $(MODEL_RUNS)/sim_$*/spec/model/$*/model.params $@

$(MODEL_RUNS)/sweep_%.csv: $(MODEL_RUNS)/%.params model/sweep.py $(MODEL)
	$(PYTHON) model/sweep.py --parameters $< --binary $(MODEL) --folder $(MODEL_RUNS)/sweep_$* --out $@

.SECONDARY: $(MODEL_CORNERS:%=$(MODEL_RUNS)/%.params)

model-sweep: $(MODEL_CORNERS:%=$(MODEL_RUNS)/sweep_%.csv)

model-spectrum: $(MODEL_RUNS)/tt.params

# The -6 dBFS tone through the whole modulator at the typical corner, with every drawn cell laid out
# first because the bench simulates their extraction. The figures are printed again at the end, also
# when a row misses, and the target then fails.
SIM_RUN := $(BUILD)/sim

sim: netlist layout
	rm -rf $(SIM_RUN)
	@status=0; \
	signoff sim signoff/carvox.toml modulator_sine --corner tt -j 1 --out $(SIM_RUN) || status=$$?; \
	values=$(SIM_RUN)/spec/values.csv; \
	echo "== -6 dBFS 4 kHz tone through the modulator at tt"; \
	awk -F, '$$1 == "main_function_typical" { print "tracking error over one tone period: " $$3 " " $$4 " (transistors, " $$5 " with the drawn cells extracted)"; found++ } \
	  $$1 == "analog_power" { print "analog power from VDDA and VCCD: " $$3 " " $$4 " (transistors, " $$5 " with the drawn cells extracted)"; found++ } \
	  END { exit found != 2 }' $$values 2>/dev/null \
	  || { echo "the run left no tracking error or power in $$values"; exit 1; }; \
	echo "In-band SNDR is not read from this record: 415 periods from reset are too short, because the"; \
	echo "loop's wander after reset fills the lowest bins. Take SNDR from the model's 65,536 samples"; \
	echo "(signoff sim signoff/carvox.toml model --corner tt prints sndr_db)."; \
	exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# The drawn cells' own configurations wait for the modulator's faults stage, which leaves most
# processors idle for its few long runs. signoff makes the faults folder when that stage starts; should
# it never appear, they run once the modulator's sign-off has ended. Each runs its three corners at
# once, and as many run side by side as leave no simulation without a processor. Their output follows
# the modulator's.
SIGNOFF_LOGS := $(BUILD)/signoff-logs
MODULATOR_SIGNOFF := $(BUILD)/signoff/carvox
PROCESSORS := $(shell nproc)
CELL_JOBS := $(shell n=$(PROCESSORS); echo $$(( n < 3 ? n : 3 )))
CELL_CONFIGS_AT_ONCE := $(shell n=$(PROCESSORS); echo $$(( n / 3 > 1 ? n / 3 : 1 )))

signoff: netlist layout model
	@mkdir -p $(SIGNOFF_LOGS)
	rm -rf $(MODULATOR_SIGNOFF)
	@failed=0; configs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/carvox.toml) continue;; esac; \
	  configs="$$configs $$config"; \
	done; \
	echo "== signoff run signoff/carvox.toml"; \
	signoff run signoff/carvox.toml -j $(PROCESSORS) & modulator=$$!; \
	while kill -0 $$modulator 2> /dev/null && [ ! -d $(MODULATOR_SIGNOFF)/faults ]; do sleep 5; done; \
	printf '%s\n' $$configs | xargs -P $(CELL_CONFIGS_AT_ONCE) -I CONFIG sh -c \
	  'signoff run CONFIG -j $(CELL_JOBS) > $(SIGNOFF_LOGS)/$$(basename CONFIG .toml).log 2>&1' || failed=1; \
	wait $$modulator || failed=1; \
	for config in $$configs; do \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$failed

# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside
# the sign-off run, and at ff, -40 C and 1.98 V. Every run goes on even when one fails, and the target fails at the end. At ff the
# low supply is VDDA alone, as a row with at = {vdd = 1.62} would run it, so VCCD stays at 1.98 V.
# Mismatch samples are left out, and at most two simulations run at once.
CROSSING_BENCHES := ota_ac ota_step ota_startup ota_startup_upper sampler comparator switches modulator_dc_negative
CROSSINGS := $(BUILD)/crossings

crossings: netlist layout
	@mkdir -p $(CROSSINGS)
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at ss, -40 C, 1.62 V"; \
	  signoff sim signoff/carvox.toml $$bench --corner ss --samples 0 -j 1 --out $(CROSSINGS)/$$bench-ss \
	    > $(CROSSINGS)/$$bench-ss.log 2>&1 || failed=1; \
	  cat $(CROSSINGS)/$$bench-ss.log; \
	  echo "== $$bench at ff, 85 C, 1.62 V"; \
	  signoff sim signoff/carvox.toml $$bench --corner ff --at vdd=1.62 --samples 0 -j 1 \
	    --out $(CROSSINGS)/$$bench-ff-low > $(CROSSINGS)/$$bench-ff-low.log 2>&1 || failed=1; \
	  cat $(CROSSINGS)/$$bench-ff-low.log; \
	  echo "== $$bench with passives against transistors"; \
	  signoff sim crossings/carvox_crossings.toml $$bench --corner ss_rc_low,ff_rc_high --samples 0 -j 2 \
	    --out $(CROSSINGS)/$$bench-rc > $(CROSSINGS)/$$bench-rc.log 2>&1 || failed=1; \
	  cat $(CROSSINGS)/$$bench-rc.log; \
	  echo "== $$bench at ff, -40 C, 1.98 V"; \
	  signoff sim crossings/carvox_crossings.toml $$bench --corner ff_cold --samples 0 -j 1 \
	    --out $(CROSSINGS)/$$bench-ff-cold > $(CROSSINGS)/$$bench-ff-cold.log 2>&1 || failed=1; \
	  cat $(CROSSINGS)/$$bench-ff-cold.log; \
	done; \
	exit $$failed

# The measurement tests take about two minutes of one processor, so they run beside the sign-off and
# their output follows it. Last come the open items, figures not met yet and parts not built yet, with
# the reason for each.
test: netlist layout model
	@mkdir -p $(BUILD)
	@status=0; \
	$(MAKE) --no-print-directory unit > $(BUILD)/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	echo "== measurement tests"; \
	cat $(BUILD)/unit.log; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
