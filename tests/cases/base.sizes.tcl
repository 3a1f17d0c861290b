# ----------------------------------------------------------------------
# base.sizes.tcl      sizes that the test cases change
# ----------------------------------------------------------------------

# A copy of the hand sizes, kept fixed so that each case file below this
# folder states only what it changes.
dict create \
    cell        ringamp \
    k           1 \
    m           4 \
    segment     {w 0.35 l 0.6} \
    rb_segments 8 \
    devices {
        M1  {w 4.0 l 0.15 nf 2}
        M2  {w 8.0 l 0.15 nf 4}
        M11 {w 8.0 l 0.15 nf 4}
        M12 {w 16.0 l 0.15 nf 8}
        M3  {w 4.0 l 0.15 nf 2}
        M4  {w 8.0 l 0.15 nf 4}
        M5  {w 4.0 l 0.25 nf 2}
        M6  {w 2.0 l 0.25 nf 1}
        M9  {w 4.0 l 0.25 nf 2}
        M10 {w 2.0 l 0.25 nf 1}
    } \
    switches {
        S1 {w 2.0 l 0.15}
        S2 {w 2.0 l 0.15}
        S3 {w 1.0 l 0.15 dummy 0.6}
        S4 {w 1.0 l 0.15}
        S5 {w 2.0 l 0.15}
        S6 {w 4.0 l 0.15}
        S7 {w 4.0 l 0.15}
    }
