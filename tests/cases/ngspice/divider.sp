divider test deck
* ----------------------------------------------------------------------
* divider.sp          resistor divider read back through print and echo
* ----------------------------------------------------------------------

V1 in  0   1.8
R1 in  mid 1k
R2 mid 0   2k

.control
op
print v(mid)
let gain = v(mid) / v(in)
print gain
echo "figure = 1.5"
echo "spaced	=	-2.5e-3   volts"
.endc
.end
