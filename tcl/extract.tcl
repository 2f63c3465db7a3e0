# Magic 8.3, run from the scratch folder that receives CELL.spice for each cell.
# GDS names the kit GDS and CELLS holds the cell names, separated by spaces.

gds flatglob *__fill_*
gds readonly true
gds read $::env(GDS)

# CHECK NAMES FIRST
set known [cellname list allcells]
foreach cell $::env(CELLS) {
    if {[lsearch -exact $known $cell] < 0} {
        puts stderr "extract.tcl: $cell is not in $::env(GDS)"
        exit 3
    }
}

# EXTRACT
# port makeall is needed because the hdll GDS labels some outputs (X) without a pin.
foreach cell $::env(CELLS) {
    load $cell
    select top cell
    port makeall
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}

quit -noprompt
