unknown_command test deck
* ----------------------------------------------------------------------
* unknown_command.sp  command ngspice does not know
* ----------------------------------------------------------------------

V1 in 0 1
R1 in 0 1k

.control
op
echo "figure = 1.5"
frobnicate
.endc
.end
