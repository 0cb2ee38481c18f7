# C-only extraction of the drawn core

# Exit with a failure status on any error, because Magic reports a Tcl
# error in a script and still exits 0
if {[catch {
    drc off
    gds read build/layout/lowtrio_core.gds
    if {[cellname list exists lowtrio_core] eq 0} {
        error "build/layout/lowtrio_core.gds holds no cell lowtrio_core"
    }
    load lowtrio_core
    select top cell

    # Extract capacitance only, and write one flat netlist with the top cell's ports
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice format ngspice
    ext2spice -o build/layout/lowtrio_core.flat.spice
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
