# ----------------------------------------------------------------------
# stalled.sizes.tcl   base sizes with four times the dead zone
# ----------------------------------------------------------------------

# With k = 4 the dead zone is four times the headroom of the bias branch.
# The output stage then rests deep in weak inversion, and at the typical
# corner the output stops 1.35 mV from the ideal level while it settles on
# its own final value in 17 ns (study run of the cold-corner study).
set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 4
set sizes
