# ----------------------------------------------------------------------
# small_inverter.sizes.tcl  smaller input inverter, odd-width M5
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes devices M1 w 16.0
dict set sizes devices M1 nf 8
dict set sizes devices M2 w 32.0
dict set sizes devices M2 nf 16
dict set sizes devices M5 w 1.5
set sizes
