* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* supply_amplifier.sp transconductor with a known supply current
* ----------------------------------------------------------------------

* Test stand-in only: the transconductor of slew_amplifier.sp, drawing
* iquiet from vdd at all times, iearly more during the clock period from
* t2 and ilate more during the one from t8. The bench's cycles start with
* the phases 1 at t2, t4, t6 and t8, so the largest cycle average is iquiet
* plus the larger of iearly and ilate.
.subckt ringamp vdd vss in out iquiet=100u iearly=0 ilate=0
bout vss out i = (0.9 - v(in, vss) > 0) ?
+ min(50u, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(vdd, out) / 50m)) :
+ max(-100u, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(out, vss) / 50m))
rout out vss 100meg
bsupply vdd vss i = iquiet
+ + ((time >= t2) && (time < t2 + 1 / fclk) ? iearly : 0)
+ + ((time >= t8) && (time < t8 + 1 / fclk) ? ilate : 0)
.ends ringamp
