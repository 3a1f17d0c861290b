* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* supply_amplifier.sp transconductor with a known supply current
* ----------------------------------------------------------------------

* Test stand-in only: the transconductor of the step bench's stand-in,
* drawing iquiet from vdd at all times, iearly more during the clock
* period from t6 and ilate more during the one from t24, the first and
* last measured cycles of the bench. Pulses of 1 ns start 5 ns into the
* first warm-up cycle at t2 (pwarm) and into the first and last measured
* cycles (pearly, plate).
.subckt ringamp vdd vss in out iquiet=100u iearly=0 ilate=0 pwarm=0 pearly=0 plate=0
bout vss out i = (0.9 - v(in, vss) > 0) ?
+ min(50u, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(vdd, out) / 50m)) :
+ max(-100u, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(out, vss) / 50m))
rout out vss 100meg
bsupply vdd vss i = iquiet
+ + ((time >= t6) && (time < t6 + 1 / fclk) ? iearly : 0)
+ + ((time >= t24) && (time < t24 + 1 / fclk) ? ilate : 0)
+ + ((time >= t2 + 5n) && (time < t2 + 6n) ? pwarm : 0)
+ + ((time >= t6 + 5n) && (time < t6 + 6n) ? pearly : 0)
+ + ((time >= t24 + 5n) && (time < t24 + 6n) ? plate : 0)
.ends ringamp
