# ----------------------------------------------------------------------
# stalled.sizes.tcl   earlier hand sizes with eight times the bias resistor
# ----------------------------------------------------------------------

# The earlier hand sizes had 2.0 um resistor segments and the output stage
# at L = 0.15 um. With R_b at 64 segments the bias current falls to about an
# eighth, and the output stops 3.6 mV short of the ideal level at the
# typical corner while it settles on its own final value in 15 ns.
set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes segment {w 0.35 l 2.0}
dict set sizes rb_segments 64
dict set sizes devices M5 l 0.15
dict set sizes devices M6 l 0.15
dict set sizes devices M9 l 0.15
dict set sizes devices M10 l 0.15
set sizes
