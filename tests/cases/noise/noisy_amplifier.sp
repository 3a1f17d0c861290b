* behavioural stand-in for the ring amplifier
* ----------------------------------------------------------------------
* noisy_amplifier.sp  transconductor with a known input noise resistor
* ----------------------------------------------------------------------

* Test stand-in only: the input reaches the transconductor through
* rnoise, whose thermal noise 4 k T rnoise is the stand-in's only noise,
* because the B source and the noiseless output resistor add none. A
* twin with rnoise noiseless leaves the noise of the stage's switches.
.subckt ringamp vdd vss in out
rnoise in sense 1meg noisy=1
bout vss out i = 100u * (0.9 - v(sense, vss))
rout out vss 100meg noisy=0
.ends ringamp
