rise test deck
* ----------------------------------------------------------------------
* rise.sp             RC rise time taken by a measure statement
* ----------------------------------------------------------------------

V1 in  0   pulse(0 1 1n 1n 1n 5n 10n)
R1 in  out 1k
C1 out 0   1p

.tran 0.1n 20n
.meas tran Trise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.meas tran Vmax  max  v(out)
.end
