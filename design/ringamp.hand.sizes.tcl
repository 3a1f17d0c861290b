# ----------------------------------------------------------------------
# ringamp.hand.sizes.tcl  hand sizes of the ring amplifier
# ----------------------------------------------------------------------

# Written by hand for the first layout and sign-off run. The sizing method
# starts from these sizes, and the hand analysis compares its first cut
# with them.

# Widths and lengths are in um. A device with nf fingers has a total width
# of w. The tails M7 and M8 are m copies of M10 and M9, and R_dz is
# computed as k R_b / m from whole resistor segments.

# The switches belong to the switched-capacitor stage around the block.
# Each dummy of S3 is 0.6 of its width rather than half, because 58 % of
# the channel charge of S3 goes to the summing node when it opens.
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
