unknown_subcircuit test deck
* ----------------------------------------------------------------------
* unknown_subcircuit.sp  instance of a subcircuit that is not defined
* ----------------------------------------------------------------------

V1 in  0   1
R1 in  mid 1k
X1 mid 0   nosuch

.control
op
echo "figure = 1.5"
.endc
.end
