never test deck
* ----------------------------------------------------------------------
* never.sp            measure that cannot be taken
* ----------------------------------------------------------------------

V1 in  0   pulse(0 1 1n 1n 1n 5n 10n)
R1 in  out 1k
C1 out 0   1p

.tran 0.1n 20n
.meas tran Vmax  max  v(out)
.meas tran Never when v(out)=5
.end
