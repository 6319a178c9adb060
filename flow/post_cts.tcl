# port delays follow the built tree's mean arrival, so the SDC is read again before repair
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
source [file join [file dirname [info script]] conb_padding.tcl]
detailed_placement
