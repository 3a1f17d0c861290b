* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* ringing_amplifier.sp  transconductor behind a delay, unequal slew currents
* ----------------------------------------------------------------------

* Test stand-in only: the slew-limited transconductor of slew_amplifier.sp
* sees its input through a 1 ns RC, a second pole below its loop's
* crossover, so each step overshoots, and the edge with the larger slew
* current overshoots more.
.subckt ringamp vdd vss in out irise=50u ifall=100u
rdelay in x 10k
cdelay x vss 100f
bout vss out i = (0.9 - v(x, vss) > 0) ?
+ min(irise, 10m * (0.9 - v(x, vss))) * max(0, min(1, v(vdd, out) / 50m)) :
+ max(-ifall, 10m * (0.9 - v(x, vss))) * max(0, min(1, v(out, vss) / 50m))
rout out vss 100meg
.ends ringamp
