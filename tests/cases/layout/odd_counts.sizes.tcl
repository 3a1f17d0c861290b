# ----------------------------------------------------------------------
# odd_counts.sizes.tcl  odd finger and segment counts, narrow fingers
# ----------------------------------------------------------------------

dict create \
    cell        ringamp \
    k           2 \
    m           2 \
    segment     {w 0.69 l 5.0} \
    rb_segments 5 \
    devices {
        M1  {w 0.84 l 0.15 nf 2}
        M2  {w 3.0 l 0.3 nf 3}
        M11 {w 2.0 l 0.5 nf 2}
        M12 {w 3.0 l 0.15 nf 3}
        M3  {w 1.26 l 0.15 nf 3}
        M4  {w 2.52 l 0.3 nf 3}
        M5  {w 6.0 l 0.15 nf 5}
        M6  {w 0.42 l 0.15 nf 1}
        M9  {w 1.5 l 0.3 nf 1}
        M10 {w 0.5 l 0.5 nf 1}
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
