# ----------------------------------------------------------------------
# no_width.sizes.tcl  M1 without a width
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict unset sizes devices M1 w
set sizes
