# ----------------------------------------------------------------------
# no_segment.sizes.tcl segment key left out
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict unset sizes segment
set sizes
