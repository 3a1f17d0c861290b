# ----------------------------------------------------------------------
# long_gates.sizes.tcl  long input gates, a three-finger diode
# ----------------------------------------------------------------------

dict create \
    cell        ringamp \
    k           3 \
    m           2 \
    segment     {w 2.85 l 1.0} \
    rb_segments 4 \
    devices {
        M1  {w 8.0 l 1.0 nf 4}
        M2  {w 16.0 l 1.0 nf 8}
        M11 {w 3.0 l 0.15 nf 2}
        M12 {w 32.0 l 0.15 nf 16}
        M3  {w 0.84 l 0.15 nf 2}
        M4  {w 1.26 l 0.15 nf 3}
        M5  {w 9.0 l 0.15 nf 3}
        M6  {w 4.5 l 0.15 nf 3}
        M9  {w 2.52 l 0.5 nf 3}
        M10 {w 0.9 l 0.5 nf 2}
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
