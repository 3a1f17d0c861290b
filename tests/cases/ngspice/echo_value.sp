echo_value test deck
* ----------------------------------------------------------------------
* echo_value.sp       figure echoed with the value put in by the test
* ----------------------------------------------------------------------

V1 in 0 1
R1 in 0 1k

.control
op
echo "figure = @VALUE@"
.endc
.end
