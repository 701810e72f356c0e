# RC extraction of one cell for arrtune's reduced netlist
#
# Run in build/rc/CELL with the cell's name in the environment variable CELL:
#   CELL=dsm_ota1 magic -dnull -noconsole -rcfile $MAGICRC layout/extract_rc.tcl
# Writes cap.spice (wire capacitance between nets, no resistance) and
# full.spice (Magic's resistance network of every net, extresist with no
# simplification). bin/arrtune rc joins the two and reduces them.

crashbackups stop
drc off
if {[catch {
    set cell $::env(CELL)
    set stream [file join .. .. layout $cell.gds]
    if {![file readable $stream]} {
        error "layout stream $stream is missing"
    }

    # Read the stream and flatten it, keeping the pin labels
    gds read $stream
    if {[cellname list exists $cell] eq 0} {
        error "the stream holds no cell $cell"
    }
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    # Extract the capacitance between nets
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o cap.spice

    # Extract every net's resistance network
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o full.spice
} problem]} {
    puts "extract_rc: error: $problem"
    quit -noprompt
}
puts "extract_rc: wrote cap.spice and full.spice of $cell"
quit -noprompt
