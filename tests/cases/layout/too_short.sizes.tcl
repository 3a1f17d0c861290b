# ----------------------------------------------------------------------
# too_short.sizes.tcl  0.5 um segments fail P+poly.1a
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 0.5}
set sizes
