# ----------------------------------------------------------------------
# no_floor.sizes.tcl  floor of zero, so no M16 to M22
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes floor 0
set sizes
