* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* delayed_amplifier.sp transconductor behind a delay, switched on at ton
* ----------------------------------------------------------------------

* Test stand-in only: 10 mS into rgain towards the trip level, so A = 10m
* rgain, limited to 200 uA either way and switched off until ton. The
* input passes a 1 ns RC first, as the block's stages delay it, because
* a transconductor without delay follows S3's charge as the switch opens
* and ends each cycle 1.6 mV low.
.subckt ringamp vdd vss in out ton=0 trip=0.9 rgain=100meg
rdelay in    x 10k
cdelay x     vss 100f
vtrip  level vss {trip}
bout   vss   out i = (time >= ton) * ((trip - v(x, vss) > 0) ?
+ min(200u, 10m * (trip - v(x, vss))) * max(0, min(1, v(vdd, out) / 50m)) :
+ max(-200u, 10m * (trip - v(x, vss))) * max(0, min(1, v(out, vss) / 50m)))
rout   out   level {rgain}
.ends ringamp
