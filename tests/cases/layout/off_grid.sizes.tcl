# ----------------------------------------------------------------------
# off_grid.sizes.tcl  4 um over three fingers is off the 5 nm grid
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 2.0}
dict set sizes devices M1 nf 3
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
