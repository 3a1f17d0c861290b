# ----------------------------------------------------------------------
# rf0.sizes.tcl       floor reference resistor without segments
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes rf_segments 0
set sizes
