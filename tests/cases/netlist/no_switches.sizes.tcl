# ----------------------------------------------------------------------
# no_switches.sizes.tcl switches key left out
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict unset sizes switches
set sizes
