# ----------------------------------------------------------------------
# wide_devices.sizes.tcl  many fingers, long mirrors, wide segments
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes m 3
dict set sizes segment {w 1.41 l 3.0}
dict set sizes rb_segments 12
dict set sizes devices M1 w 6.0
dict set sizes devices M1 nf 4
dict set sizes devices M2 w 12.0
dict set sizes devices M2 nf 6
dict set sizes devices M11 w 12.0
dict set sizes devices M11 nf 6
dict set sizes devices M12 w 24.0
dict set sizes devices M12 nf 12
dict set sizes devices M3 w 1.0
dict set sizes devices M3 nf 1
dict set sizes devices M4 w 2.0
dict set sizes devices M4 nf 1
dict set sizes devices M5 w 12.0
dict set sizes devices M5 l 0.15
dict set sizes devices M5 nf 6
dict set sizes devices M6 w 6.0
dict set sizes devices M6 l 0.15
dict set sizes devices M6 nf 3
dict set sizes devices M9 w 3.0
dict set sizes devices M9 l 1.0
dict set sizes devices M10 w 1.5
dict set sizes devices M10 l 1.0
set sizes
