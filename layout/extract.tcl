# ==============================================================================
# extract.tcl    ring netlist with wiring capacitance, ports in schematic order
# ==============================================================================

# The parallel units are merged afterwards by merge_units.py, because
# Magic's own merge multiplies shared diffusion areas.
crashbackups stop
drc off
gds read $env(RING_GDS)
load ring
select top cell
expand

# flat, so that wiring over the device cells is extracted as in one cell
flatten ring_flat
load ring_flat
cellname delete ring
cellname rename ring_flat ring
select top cell

# ports in the schematic's order
set order {vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss}
set index 1
foreach name $order {
    select clear
    findlabel $name
    port index $index
    incr index
}
select clear

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $env(RING_EXTRACTED)
quit -noprompt
