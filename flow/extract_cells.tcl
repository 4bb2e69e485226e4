# ---------------------------------------------------------------------------
# extract_cells.tcl  Kit standard cells extracted from the kit's layouts
# ---------------------------------------------------------------------------
# Capacitance only, as the drawn blocks are: every device with its junction
# areas and perimeters, and the cell's own wiring as capacitors. One SPICE
# file a cell, named after the cell, in the working folder.
crashbackups stop
drc off

set cells $::env(CELLS)

gds readonly true
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

foreach cell $cells {
    if {[cellname list exists $cell] eq 0} {
        puts "extract_cells: $cell is not in the kit's layouts"
        quit -noprompt
    }
    load $cell
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    puts "extract_cells: $cell done"
}
quit -noprompt
