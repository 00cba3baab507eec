# Core extraction with wiring capacitance
#
# Run from build/layout with core.gds there; writes core_flat.spice

crashbackups stop
drc off

proc run {} {
    gds read core.gds
    if {[cellname list exists core] eq 0} {error "no cell core in core.gds"}

    # Flatten first, so wiring over the generator cells couples as drawn
    load core
    flatten core_flat
    load core_flat
    select top cell
    expand

    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o core_flat.spice
}

if {[catch run message]} {
    puts stderr "extract: $message"
    exit 1
}
puts "extract: wrote [file normalize core_flat.spice]"
quit -noprompt
