crashbackups stop
if {[catch {
    drc off
    gds read $::env(EXTRACT_GDS)
    if {[cellname list exists $::env(EXTRACT_CELL)] eq 0} { error "cell $::env(EXTRACT_CELL) was not read" }
    load $::env(EXTRACT_CELL)
    select top cell
    expand

    # CONNECTIVITY AND CAPACITANCE
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all

    # WIRE RESISTANCE
    # Threshold 0 keeps every wire resistor, so the links between units stay in the netlist.
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $::env(EXTRACT_CELL).rc.spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "\nSCRIPT FINISHED"
}
quit -noprompt
