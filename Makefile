# =============================================================================
# Makefile                                  Ledro build, tests and sign-off
# =============================================================================

PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := pass_device divider error_amp gate_buffer bias_cell level_shifter power_good
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/sequencer/sequencer.spice

.PHONY: all netlists sequencer test signoff plots clean

all: netlists sequencer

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

clean:
	rm -rf build
