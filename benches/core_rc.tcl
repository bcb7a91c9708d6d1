# Resistance extraction of the drawn core, from the cells that make layout
# leaves in build/layout, written to the current folder.
addpath $::env(CORE_RC_LAYOUT)
load sesvat_core
flatten sesvat_core_rc
load sesvat_core_rc
source [file join [file dirname [info script]] ../layout/extract_rc.tcl]
extract_rc sesvat_core
quit -noprompt
