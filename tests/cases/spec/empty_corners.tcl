# ----------------------------------------------------------------------
# empty_corners.tcl   corner list left empty
# ----------------------------------------------------------------------

dict create \
    load           0.5p \
    gain           2 \
    step           0.6 \
    settle_window  25n \
    settle_band    1m \
    clock          50meg \
    output_range   {0.4 1.4} \
    design_corners {tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125} \
    limits {
        static_error    1m
        noise           250u
        supply_current  1000u
        settle_yield    0.95
        area            2500p
        settle_in_phase 1m
        startup         2
    } \
    corners {}
