# ----------------------------------------------------------------------
# minimum.sizes.tcl   smallest transistors and one-segment resistors
# ----------------------------------------------------------------------

dict create \
    cell        ringamp \
    k           1 \
    m           1 \
    segment     {w 0.35 l 1.0} \
    rb_segments 1 \
    devices {
        M1  {w 0.42 l 0.15 nf 1}
        M2  {w 0.42 l 0.15 nf 1}
        M11 {w 0.42 l 0.15 nf 1}
        M12 {w 0.42 l 0.15 nf 1}
        M3  {w 0.42 l 0.15 nf 1}
        M4  {w 0.42 l 0.15 nf 1}
        M5  {w 0.42 l 0.15 nf 1}
        M6  {w 0.42 l 0.15 nf 1}
        M9  {w 0.42 l 0.15 nf 1}
        M10 {w 0.42 l 0.15 nf 1}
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
