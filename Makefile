# tafsextram: SCCS 16 x 16 soft-error-hardened SRAM macro on SKY130.
# make netlists  - xschem leaf cells to SPICE, wake_seq synthesised to kit cells
# make test      - pytest over the project's own Python
# make pattern   - the main job: the pattern bench at typical
# make signoff   - signoff run on every configuration in signoff/
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

XSCHEM_CELLS := sccs_cell sense_amp write_driver
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists test pattern signoff clean
all: netlists

netlists: $(XSCHEM_NETLISTS) $(BUILD)/wake_seq/wake_seq.spice

# One leaf a target: xschem runs started together can cut a netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

pattern: netlists
	signoff sim signoff/sram.toml pattern --corner tt

signoff: netlists
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

clean:
	rm -rf $(BUILD)
