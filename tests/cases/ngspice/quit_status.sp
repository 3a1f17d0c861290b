quit_status test deck
* ----------------------------------------------------------------------
* quit_status.sp      run that quits with status 3
* ----------------------------------------------------------------------

V1 in 0 1
R1 in 0 1k

.control
op
echo "figure = 1.5"
quit 3
.endc
.end
