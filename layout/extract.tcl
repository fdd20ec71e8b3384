# Flat extraction of one drawn block for simulation

# The cell comes from the environment (CELL), as Magic passes a script no arguments.
crashbackups stop
drc off
set cell $::env(CELL)
set out $cell.flat.spice
# Magic writes its .ext files where it runs, so it runs beside the GDS
cd build/layout
if {[catch {
    gds read $cell.gds
    load $cell
    # Flattened, so that each device's body is the drawn well's net rather than its subcell's substrate
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    expand
    # Capacitance only, to the substrate and between wires, as in the sign-off extraction
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $out
} problem]} {
    puts "extract: $problem"
    file delete -force $out
}
quit -noprompt
