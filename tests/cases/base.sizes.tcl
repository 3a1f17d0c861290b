# ----------------------------------------------------------------------
# base.sizes.tcl      sizes that the test cases change
# ----------------------------------------------------------------------

# A copy of the hand sizes of the cold-corner study, kept fixed so that each
# case file below this folder states only what it changes.
dict create \
    cell        ringamp \
    k           1 \
    m           4 \
    clamp       16 \
    floor       8 \
    subtract    8 \
    segment     {w 0.35 l 0.6} \
    rb_segments 8 \
    rf_segments 10 \
    devices {
        M1  {w 24.0 l 0.15 nf 12}
        M2  {w 48.0 l 0.15 nf 24}
        M3  {w 4.0  l 0.15 nf 2}
        M4  {w 8.0  l 0.15 nf 4}
        M5  {w 1.0  l 0.25 nf 1}
        M6  {w 0.5  l 0.25 nf 1}
        M9  {w 4.0  l 0.25 nf 2}
        M10 {w 2.0  l 0.25 nf 1}
        M13 {w 2.0  l 0.25 nf 1}
        M14 {w 4.0  l 0.25 nf 2}
        M18 {w 2.0  l 0.25 nf 1}
        M20 {w 4.0  l 0.25 nf 2}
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
