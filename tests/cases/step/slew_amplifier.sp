* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* slew_amplifier.sp   transconductor with unequal slew currents
* ----------------------------------------------------------------------

* Test stand-in only: the output current is gm times the input's distance
* from the trip level, limited to irise when charging and ifall when
* discharging, so the bench's step times can be worked out by hand. The
* current fades within 50 mV of either rail, as a real output stage's does.
.subckt ringamp vdd vss in out irise=50u ifall=100u
bout vss out i = (0.9 - v(in, vss) > 0) ?
+ min(irise, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(vdd, out) / 50m)) :
+ max(-ifall, 10m * (0.9 - v(in, vss))) * max(0, min(1, v(out, vss) / 50m))
rout out vss 100meg
.ends ringamp
