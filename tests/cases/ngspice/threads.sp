threads test deck
* ----------------------------------------------------------------------
* threads.sp          settings read from the run folder .spiceinit
* ----------------------------------------------------------------------

V1 in 0 1
R1 in 0 1k

.control
op
echo "threads = $num_threads"
echo "behaviour = $ngbehavior"
.endc
.end
