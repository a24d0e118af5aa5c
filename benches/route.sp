* shielded route coupling, primitive library
* ----------------------------------------------------------------------
* route.sp   aggressor coupling and own capacitance of the route
* ----------------------------------------------------------------------

* route with its shields on ground and the aggressors at their supply
xroute  sig vss agg route_test
vss     vss 0 0
vsig    sig 0 dc 0 ac 0
vagg    agg 0 dc {vdd} ac 1

.control
* route_test's shielded span in um, as built by make prims
let span_um = 20

* coupling from both aggressors into the held signal
ac lin 1 1meg 1meg
let coupling = 1e18 * imag(i(vsig)) / (2 * pi * 1meg)
echo "coupling = $&coupling"

* the signal's own capacitance, shields and aggressors held
alter vagg acmag = 0
alter vsig acmag = 1
ac lin 1 1meg 1meg
let own = -imag(i(vsig)) / (2 * pi * 1meg)
let per_um = 1e18 * own / span_um
echo "cap_af_per_um = $&per_um"
.endc
.end
