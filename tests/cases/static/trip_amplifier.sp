* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* trip_amplifier.sp   finite-gain transconductor with a movable trip level
* ----------------------------------------------------------------------

* Test stand-in only: a transconductor of 1 mS into 300 kOhm, so A = 300,
* whose output rests at the trip level when its input sits there. In
* phase 1 S3 therefore holds both at the trip level. The current fades
* within 50 mV of either rail, so that the output does not run away while
* S3 is open in the gap between the phases.
.subckt ringamp vdd vss in out trip=0.9
vtrip level vss {trip}
bout  vss   out i = (trip - v(in, vss) > 0) ?
+ 1m * (trip - v(in, vss)) * max(0, min(1, v(vdd, out) / 50m)) :
+ 1m * (trip - v(in, vss)) * max(0, min(1, v(out, vss) / 50m))
rout  out   level 300k
.ends ringamp
