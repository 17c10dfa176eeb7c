# =============================================================================
# Makefile                                  Ledro build, tests and sign-off
# =============================================================================

PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := pass_device divider error_amp gate_buffer bias_cell level_shifter power_good
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/sequencer/sequencer.spice

.PHONY: all netlists sequencer layout kit_rules test signoff plots mismatch crossings clean

all: netlists sequencer layout kit_rules

# -----------------------------------------------------------------------------
# Leaf cells: netlists from the xschem schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 now and then when many start at once, so keep the undo
# buffer in memory and give it its own configuration folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer: synthesis and transistor-level netlist
# -----------------------------------------------------------------------------

sequencer: $(SEQUENCER)

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -s scripts/synth.ys

$(SEQUENCER): build/sequencer/sequencer.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# -----------------------------------------------------------------------------
# Regulation core: layout, the kit's own rules and the LVS schematic
# -----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := error_amp gate_buffer divider

layout: build/layout/core.gds build/layout/core_extracted.spice build/core/core.spice

# Magic writes rppd without the EXTBlock that marks it as a device
build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# Magic extracts each finger as a device of its own; merged into instances
# with m, the macro benches run in about half the time
build/layout/core_extracted.spice: build/layout/core.gds layout/extract.tcl scripts/merge_fingers.py spice/core.spice
	@mkdir -p $(@D)/extract
	rm -f $(@D)/extract/core_flat.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(@D)/extract/magic.log 2>&1
	@test -s $(@D)/extract/core_flat.spice || { tail -20 $(@D)/extract/magic.log; echo "magic wrote no netlist"; exit 1; }
	$(PYTHON) scripts/merge_fingers.py $(@D)/extract/core_flat.spice spice/core.spice $@

kit_rules: build/layout/core.gds
	$(PYTHON) scripts/kit_rules.py $< core

# committed picture of the core, remade by hand after a layout change
doc/img/core_layout.png: build/layout/core.gds layout/render.py
	$(PYTHON) layout/render.py $< $@ 1200 1100

# the drawn core has its own wiring, so the leaves' estimated wire loads
# (cparasitic) are left out of the schematic it is compared with
build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p $(@D)
	cat $^ | grep -v ' cparasitic ' > $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# datasheet curves from the typical-corner runs of the last sign-off
plots:
	$(PYTHON) scripts/plots.py

# -----------------------------------------------------------------------------
# Longer runs outside CI
# -----------------------------------------------------------------------------

MISMATCH_SAMPLES := 50
JOBS             ?= 2

# signoff exits 1 when a sample misses its row, so its status is kept in the
# log and the summary fails on any sample whose log is missing or broken
mismatch: all
	@mkdir -p build/mismatch
	signoff sim signoff/ldo.toml regulation --corner typical --samples $(MISMATCH_SAMPLES) \
	    -j $(JOBS) --out build/mismatch/run > build/mismatch/signoff.log 2>&1; \
	    echo "signoff exit $$?" >> build/mismatch/signoff.log
	$(PYTHON) -m ledro.mismatch build/mismatch/run --samples $(MISMATCH_SAMPLES) \
	    --output build/mismatch/report.txt

crossings: all
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
