# tafsextram: SCCS 16 x 16 soft-error-hardened SRAM macro on SKY130.
# make setup     - install what the project uses (apt and pip); needs root, as CI has
# make build     - every netlist and layout that signoff's configurations read (netlists layout)
# make netlists  - xschem leaf cells to SPICE, wake_seq synthesised to kit cells
# make layout    - Magic Tcl scripts to .mag and GDS in build/layout
# make benches   - write the generated decks again (array and upset benches)
# make test      - pytest over the project's own Python
# make pattern   - the main job: the pattern bench at typical
# make signoff   - signoff run on every configuration in signoff/
# make crossings - each block's shortest bench at the crossings of the supply and
#                  temperature ranges, outside CI (results in the design notes)
# make model     - the real-number model's block runs and its read against the transistors (tt)
# make seq-sim   - wake_seq's Icarus benches; make seq-flow: its stock OpenROAD flow
# make plots     - the datasheet's plots from the benches' own runs
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

XSCHEM_CELLS := sccs_cell sense_amp write_driver
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all build setup netlists layout benches test pattern signoff crossings plots clean seq-sim seq-flow model wake-plots
all: build

# What the configurations in signoff/ read: the targets below that run signoff, and CI, build
# through this one.
build: netlists layout

netlists: $(XSCHEM_NETLISTS) $(BUILD)/wake_seq/wake_seq.spice

# One leaf a target: xschem runs started together can cut a netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# wake_seq: RTL -> yosys (tt Liberty) -> JSON gate netlist -> transistor-level
# subcircuit of kit cells. The Liberty is linked into build/ so the yosys script
# needs no absolute kit path. TMPDIR=/tmp: abc hangs where TMPDIR is long.
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
WAKE_SEQ_PORTS := CLK PD READY EN CLAMP SLEEP

$(BUILD)/wake_seq/wake_seq.json: rtl/wake_seq.sv syn/wake_seq.ys
	@mkdir -p $(@D)
	ln -sf $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(@D)/tt.lib
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -s syn/wake_seq.ys

$(BUILD)/wake_seq/wake_seq.spice: $(BUILD)/wake_seq/wake_seq.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ \
	  --top wake_seq --ports "$(WAKE_SEQ_PORTS)" --supply VDD --ground VSS

# Layout: one Magic Tcl script a cell, run in build/layout, which writes CELL.mag
# and CELL.gds there. The slice reads the leaves' .mag files from the same folder.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_LAYOUTS := sccs_cell precharge write_driver sense_amp
LAYOUTS := $(LEAF_LAYOUTS) column_slice

layout: $(LAYOUTS:%=$(BUILD)/layout/%.mag)

$(BUILD)/layout/%.mag: layout/%.tcl layout/pitch.tcl layout/devices.tcl layout/wrap.tcl
	@mkdir -p $(@D)
	cd $(@D) && MAGIC_SCRIPT=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/wrap.tcl) </dev/null >$*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	@test -s $@ && test -s $(@D)/$*.gds || { echo "layout/$*.tcl wrote no $*.mag and $*.gds"; exit 1; }

$(BUILD)/layout/column_slice.mag: $(LEAF_LAYOUTS:%=$(BUILD)/layout/%.mag)

# Datasheet plots from the benches' own runs, one simulation at a time: the macro's wake
# and a read (tt), the slowest single-node strike (tt), the sense amplifier's offset (ss).
# A missed row (sa_offset_mean) makes signoff sim exit 1, so its status is not used. Each
# plot script checks the run's own output instead and fails on a missing or partial run.
PLOTS := $(BUILD)/plots

plots: build
	@mkdir -p $(PLOTS) doc/img
	signoff sim signoff/sram.toml wake --corner tt -j 1 >/dev/null
	$(PYTHON) scripts/plot_wake_macro.py $(BUILD)/signoff/sram.sim.wake/spec/wake/tt/wake_collapsed.txt benches/wake.json doc/img/wake_macro.png

	-signoff sim signoff/sram.toml read --corner tt -j 1 --out $(PLOTS)/read >/dev/null
	cd $(PLOTS)/read/spec/read/tt && echo 'set num_threads=1' >.spiceinit && ngspice -b -r $(abspath $(PLOTS))/read.raw run.sp >ngspice_raw.log 2>&1
	$(PYTHON) scripts/plot_read.py $(PLOTS)/read.raw doc/img/read.png --corner tt

	-signoff sim signoff/sram.toml strike --corner tt -j 1 --out $(PLOTS)/strike >/dev/null
	$(PYTHON) scripts/plot_strike.py $(PLOTS)/strike/spec/strike/tt/strike.dat doc/img/strike.png --corner tt

	-signoff sim signoff/sram.toml offset --corner ss --samples 50 -j 1 --out $(PLOTS)/offset >/dev/null
	$(PYTHON) scripts/plot_offset.py $(PLOTS)/offset/spec doc/img/offset.png --corner ss --samples 50

	$(PYTHON) scripts/plot_layout.py $(BUILD)/layout/column_slice.gds column_slice doc/img/column_slice.png

# wake_seq's Icarus benches (the RTL alone, and around the model) and its stock flow,
# as signoff's benches seq_sim and seq_flow run them
seq-sim:
	@mkdir -p $(BUILD)
	bash scripts/seq_sim.sh | tee $(BUILD)/seq_sim.log
	@grep -q '^failures = 0$$' $(BUILD)/seq_sim.log

seq-flow:
	bash scripts/seq_flow.sh

# The model's parameters from block runs at typical, its read against the transistors'
model: build
	signoff sim signoff/sram.toml model --corner tt

# Datasheet plots of the wake path (tt): rerun signoff's own decks with a raw file.
wake-plots: build
	@mkdir -p $(BUILD)/plots doc/img
	@for b in seq header; do \
	  signoff sim signoff/sram.toml $$b --corner tt >/dev/null || exit 1; \
	  ( cd $(BUILD)/signoff/sram.sim.$$b/spec/$$b/tt && ngspice -b -r $(abspath $(BUILD))/plots/$$b.raw run.sp >/dev/null 2>&1 ) || exit 1; \
	  $(PYTHON) scripts/plot_wake.py $$b $(BUILD)/plots/$$b.raw doc/img/$$b.png || exit 1; \
	done

setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest numpy matplotlib klayout

benches:
	$(PYTHON) scripts/gen_benches.py benches
	$(PYTHON) scripts/gen_upset_decks.py

test:
	$(PYTHON) -m pytest -q tests

pattern: build
	signoff sim signoff/sram.toml pattern --corner tt

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# Crossings that the locked corners leave out: fast and hot at the low supply, slow and
# cold at the high supply, sf hot and at the high supply, fs cold and at the low supply.
# A point is CORNER:NAME=VALUE, with + between settings.
CROSSINGS := ff:vdd=1.62 ss:vdd=1.98 sf:vdd=1.98 sf:temp=105 fs:vdd=1.62 fs:temp=-40 fs:vdd=1.62+temp=-40
CROSS_SRAM := strike read write sa_resolve wd_drive header clamp seq
crossings: build
	@mkdir -p $(BUILD)/crossings
	@for x in $(CROSSINGS); do c=$${x%%:*}; at=$${x#*:}; name=$$c.$${at//+/.}; \
	  for b in $(CROSS_SRAM); do \
	    signoff sim signoff/sram.toml $$b --corner $$c --at $${at//+/ --at } --out $(BUILD)/crossings/$$b.$$name \
	      >$(BUILD)/crossings/$$b.$$name.log 2>&1; grep '^row' $(BUILD)/crossings/$$b.$$name.log; done; \
	  signoff sim signoff/slice.toml slice_precharge --corner $$c --at $${at//+/ --at } --out $(BUILD)/crossings/pre.$$name \
	    >$(BUILD)/crossings/pre.$$name.log 2>&1; grep '^row' $(BUILD)/crossings/pre.$$name.log; done

clean:
	rm -rf $(BUILD)
