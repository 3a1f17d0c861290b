# ----------------------------------------------------------------------
# next_block.sizes.tcl  design sizes with R_b of eight short segments
# ----------------------------------------------------------------------

dict create \
    cell        ringamp \
    k           1 \
    m           4 \
    segment     {w 0.35 l 0.75} \
    rb_segments 8 \
    devices {
        M1  {w 8.0 l 0.15 nf 2}
        M2  {w 16.0 l 0.15 nf 4}
        M11 {w 16.0 l 0.15 nf 4}
        M12 {w 32.0 l 0.15 nf 8}
        M3  {w 3.0 l 0.15 nf 2}
        M4  {w 6.0 l 0.15 nf 2}
        M5  {w 3.945 l 0.25 nf 1}
        M6  {w 1.97 l 0.25 nf 1}
        M9  {w 4.0 l 0.25 nf 1}
        M10 {w 2.0 l 0.25 nf 1}
    } \
    switches {
        S1  {w 2 l 0.15}
        S2  {w 2 l 0.15}
        S3  {w 1 l 0.15 dummy 0.6}
        S4  {w 1 l 0.15}
        S5  {w 2 l 0.15}
        S6  {w 4 l 0.15}
        S7  {w 4 l 0.15}
    }
