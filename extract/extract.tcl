# ----------------------------------------------------------------------
# extract.tcl    Magic extraction of the catalogue's cells
# ----------------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/sky130A.magicrc extract/extract.tcl
# with EXTRACT_GDS (the kit's cell GDS), EXTRACT_CELLS (full cell names) and
# EXTRACT_FOLDER (where each CELL.spice is written) in the environment.

proc stop {message} {
    puts stderr "extract: $message"
    exit 1
}

foreach name {EXTRACT_GDS EXTRACT_CELLS EXTRACT_FOLDER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { stop "$name is not set" }
}
set folder $::env(EXTRACT_FOLDER)
file mkdir $folder

# the kit's GDS, read once and never written back; gds read only warns of a missing file
set gds $::env(EXTRACT_GDS)
if {![file readable $gds]} { stop "cannot read $gds" }
gds readonly true
if {[catch {gds read $gds} message]} { stop "cannot read $gds: $message" }

# load would make an empty cell of a name that the GDS does not hold
set present [cellname list allcells]
foreach cell $::env(EXTRACT_CELLS) {
    if {[lsearch -exact $present $cell] < 0} { stop "$cell: not in $gds" }
}

foreach cell $::env(EXTRACT_CELLS) {
    # Flat, with every coupling capacitance and no resistance. The lvs preset keeps the
    # port names of the layout's labels; cthresh 0 is set after it, because the preset
    # drops every capacitor.
    set failed [catch {
        load $cell
        select top cell
        extract path $folder
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh infinite
        ext2spice -p $folder -o [file join $folder $cell.spice]
    } message]
    if {$failed} { stop "$cell: $message" }
    if {![file exists [file join $folder $cell.spice]]} { stop "$cell: ext2spice wrote no netlist" }
}
quit -noprompt
