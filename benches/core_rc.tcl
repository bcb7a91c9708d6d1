# Resistance extraction of the drawn core, from the cells that make layout
# leaves in build/layout, written to the current folder.
addpath $::env(CORE_RC_LAYOUT)
load sesvat_core
flatten sesvat_core_rc
load sesvat_core_rc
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
ext2spice -o sesvat_core_rc.spice
quit -noprompt
