# ----------------------------------------------------------------------
# odd_counts.sizes.tcl  odd finger and segment counts, narrow fingers
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 2
dict set sizes m 2
dict set sizes segment {w 0.69 l 5.0}
dict set sizes rb_segments 5
dict set sizes devices M1 w 0.84
dict set sizes devices M2 w 3.0
dict set sizes devices M2 l 0.3
dict set sizes devices M2 nf 3
dict set sizes devices M11 w 2.0
dict set sizes devices M11 l 0.5
dict set sizes devices M11 nf 2
dict set sizes devices M12 w 3.0
dict set sizes devices M12 nf 3
dict set sizes devices M3 w 1.26
dict set sizes devices M3 nf 3
dict set sizes devices M4 w 2.52
dict set sizes devices M4 l 0.3
dict set sizes devices M4 nf 3
dict set sizes devices M5 w 6.0
dict set sizes devices M5 l 0.15
dict set sizes devices M5 nf 5
dict set sizes devices M6 w 0.42
dict set sizes devices M6 l 0.15
dict set sizes devices M9 w 1.5
dict set sizes devices M9 l 0.3
dict set sizes devices M9 nf 1
dict set sizes devices M10 w 0.5
dict set sizes devices M10 l 0.5
set sizes
