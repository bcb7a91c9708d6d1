# Resistance extraction of the loaded (flattened) cell into CELL_rc.spice:
# wires, vias and contacts become resistors, device bodies stay devices.
proc extract_rc {cell} {
    select top cell
    extract do local
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 1
    extresist all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_rc.spice
}
