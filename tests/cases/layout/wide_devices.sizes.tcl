# ----------------------------------------------------------------------
# wide_devices.sizes.tcl  many fingers, long mirrors, wide segments
# ----------------------------------------------------------------------

dict create \
    cell        ringamp \
    k           1 \
    m           3 \
    segment     {w 1.41 l 3.0} \
    rb_segments 12 \
    devices {
        M1  {w 6.0 l 0.15 nf 4}
        M2  {w 12.0 l 0.15 nf 6}
        M11 {w 12.0 l 0.15 nf 6}
        M12 {w 24.0 l 0.15 nf 12}
        M3  {w 1.0 l 0.15 nf 1}
        M4  {w 2.0 l 0.15 nf 1}
        M5  {w 12.0 l 0.15 nf 6}
        M6  {w 6.0 l 0.15 nf 3}
        M9  {w 3.0 l 1.0 nf 2}
        M10 {w 1.5 l 1.0 nf 1}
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
