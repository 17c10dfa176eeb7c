# =============================================================================
# extract.tcl                      Flat core netlist for simulation, Magic batch
# =============================================================================

# the sub-cells are flattened first, so coupling between wires of different
# rows is extracted as in a flat layout
set build build/layout
cd $build/extract

crashbackups stop
drc off
gds readonly true
gds read ../core.gds
load core
select top cell
expand
flatten core_flat
load core_flat
select top cell

# capacitance only, every coupling kept
extract do local
extract do aliases
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o core_flat.spice
quit -noprompt
