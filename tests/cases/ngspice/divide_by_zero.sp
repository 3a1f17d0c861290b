divide_by_zero test deck
* ----------------------------------------------------------------------
* divide_by_zero.sp   error line in a run that exits with status 0
* ----------------------------------------------------------------------

V1 in 0 1
R1 in 0 1k

.control
op
echo "figure = 1.5"
let ratio = 1 / 0
.endc
.end
