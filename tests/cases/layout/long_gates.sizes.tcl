# ----------------------------------------------------------------------
# long_gates.sizes.tcl  long input gates, a three-finger diode
# ----------------------------------------------------------------------

set sizes [source [file join [file dirname [info script]] .. base.sizes.tcl]]
dict set sizes k 3
dict set sizes m 2
dict set sizes segment {w 2.85 l 1.0}
dict set sizes rb_segments 4
dict set sizes devices M1 w 8.0
dict set sizes devices M1 l 1.0
dict set sizes devices M1 nf 4
dict set sizes devices M2 w 16.0
dict set sizes devices M2 l 1.0
dict set sizes devices M2 nf 8
dict set sizes devices M11 w 3.0
dict set sizes devices M11 nf 2
dict set sizes devices M12 w 32.0
dict set sizes devices M12 nf 16
dict set sizes devices M3 w 0.84
dict set sizes devices M4 w 1.26
dict set sizes devices M4 nf 3
dict set sizes devices M5 w 9.0
dict set sizes devices M5 l 0.15
dict set sizes devices M5 nf 3
dict set sizes devices M6 w 4.5
dict set sizes devices M6 l 0.15
dict set sizes devices M6 nf 3
dict set sizes devices M9 w 2.52
dict set sizes devices M9 l 0.5
dict set sizes devices M9 nf 3
dict set sizes devices M10 w 0.9
dict set sizes devices M10 l 0.5
dict set sizes devices M10 nf 2
set sizes
