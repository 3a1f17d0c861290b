# ----------------------------------------------------------------------
# ringamp_g2.tcl      gain-of-2 stage at 50 MHz into 0.5 pF
# ----------------------------------------------------------------------

dict create \
    load           0.5p \
    gain           2 \
    step           0.6 \
    settle_window  25n \
    settle_band    1m \
    clock          50meg \
    output_range   {0.4 1.4} \
    design_corners {tt ss_1v62_m40 sf_1v62_m40 ff_1v98_125 ff_1v62_125} \
    limits {
        static_error    1m
        noise           250u
        supply_current  1000u
        settle_yield    0.95
        area            2500p
        settle_in_phase 1m
        startup         2
    } \
    corners {
        {name tt                process tt vdd 1.8  temp 27}
        {name tt_1v62_m40       process tt vdd 1.62 temp -40}
        {name tt_1v62_125       process tt vdd 1.62 temp 125}
        {name tt_1v98_m40       process tt vdd 1.98 temp -40}
        {name tt_1v98_125       process tt vdd 1.98 temp 125}
        {name ss_1v62_m40       process ss vdd 1.62 temp -40}
        {name ss_1v62_125       process ss vdd 1.62 temp 125}
        {name ss_1v98_m40       process ss vdd 1.98 temp -40}
        {name ss_1v98_125       process ss vdd 1.98 temp 125}
        {name ff_1v62_m40       process ff vdd 1.62 temp -40}
        {name ff_1v62_125       process ff vdd 1.62 temp 125}
        {name ff_1v98_m40       process ff vdd 1.98 temp -40}
        {name ff_1v98_125       process ff vdd 1.98 temp 125}
        {name sf_1v62_m40       process sf vdd 1.62 temp -40}
        {name sf_1v62_125       process sf vdd 1.62 temp 125}
        {name sf_1v98_m40       process sf vdd 1.98 temp -40}
        {name sf_1v98_125       process sf vdd 1.98 temp 125}
        {name fs_1v62_m40       process fs vdd 1.62 temp -40}
        {name fs_1v62_125       process fs vdd 1.62 temp 125}
        {name fs_1v98_m40       process fs vdd 1.98 temp -40}
        {name fs_1v98_125       process fs vdd 1.98 temp 125}
        {name ss_1v62_m40_rlow  process ss vdd 1.62 temp -40 res low  cap low}
        {name ss_1v62_m40_rhigh process ss vdd 1.62 temp -40 res high cap high}
        {name ss_1v62_125_rlow  process ss vdd 1.62 temp 125 res low  cap low}
        {name ss_1v62_125_rhigh process ss vdd 1.62 temp 125 res high cap high}
        {name ff_1v98_m40_rlow  process ff vdd 1.98 temp -40 res low  cap low}
        {name ff_1v98_m40_rhigh process ff vdd 1.98 temp -40 res high cap high}
        {name ff_1v98_125_rlow  process ff vdd 1.98 temp 125 res low  cap low}
        {name ff_1v98_125_rhigh process ff vdd 1.98 temp 125 res high cap high}
    }
