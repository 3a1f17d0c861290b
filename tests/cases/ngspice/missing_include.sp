missing_include test deck
* ----------------------------------------------------------------------
* missing_include.sp  include of a model file that does not exist
* ----------------------------------------------------------------------

.include missing_models.spice

V1 in 0 1
R1 in 0 1k

.control
op
echo "figure = 1.5"
.endc
.end
