# ----------------------------------------------------------------------
# minimum.sizes.tcl   smallest transistors and one-segment resistors
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 1
dict set sizes segment {w 0.35 l 1.0}
dict set sizes rb_segments 1
dict set sizes devices M1 w 0.42
dict set sizes devices M1 nf 1
dict set sizes devices M2 w 0.42
dict set sizes devices M2 nf 1
dict set sizes devices M11 w 0.42
dict set sizes devices M11 nf 1
dict set sizes devices M12 w 0.42
dict set sizes devices M12 nf 1
dict set sizes devices M3 w 0.42
dict set sizes devices M3 nf 1
dict set sizes devices M4 w 0.42
dict set sizes devices M4 nf 1
dict set sizes devices M5 w 0.42
dict set sizes devices M5 l 0.15
dict set sizes devices M5 nf 1
dict set sizes devices M6 w 0.42
dict set sizes devices M6 l 0.15
dict set sizes devices M9 w 0.42
dict set sizes devices M9 l 0.15
dict set sizes devices M9 nf 1
dict set sizes devices M10 w 0.42
dict set sizes devices M10 l 0.15
set sizes
