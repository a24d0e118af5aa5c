* mirror ratio, primitive library
* ----------------------------------------------------------------------
* mirror.sp   mirror ratio error at 100 nA, drains matched
* ----------------------------------------------------------------------

* supply and reference current
.param iref=100n
vdd vdd 0 {vdd}
vss vss 0 0

* 1:4 lv nMOS mirror, output drain held at the diode's voltage
xmir  nin nout vss mir
iin   vdd nin dc {iref}
eout  nhold 0 nin 0 1
vout  nhold nout dc 0

* 1:1 hv pMOS mirror, output drain held at the diode's voltage
xmirhv  pin pout vdd mir_hv
ipin    pin 0 dc {iref}
ephold  phold 0 pin 0 1
vpout   pout phold dc 0

* 2:2 hv nMOS centroid row with tap bars
xmircc  ccin ccout vss mir_cc
iccin   vdd ccin dc {iref}
echold  cchold 0 ccin 0 1
vccout  cchold ccout dc 0

* 1:3 lv pMOS of the smallest size
xmirpmin  pmin pmout vdd mir_pmin
ipmin     pmin 0 dc {iref}
epmhold   pmhold 0 pmin 0 1
vpmout    pmout pmhold dc 0

* 3:5 hv nMOS of the smallest size
xmirhvmin  hmin hmout vss mir_hvmin
ihmin      vdd hmin dc {iref}
ehmhold    hmhold 0 hmin 0 1
vhmout     hmhold hmout dc 0

.control
op
let iref = @iin[dc]
let error_n = 100 * (i(vout) / (4 * iref) - 1)
let error_p = 100 * (i(vpout) / (1 * iref) - 1)
let error_cc = 100 * (i(vccout) / (1 * iref) - 1)
let error_pmin = 100 * (i(vpmout) / (3 * iref) - 1)
let error_hvmin = 100 * (i(vhmout) / (5 / 3 * iref) - 1)
echo "ratio_err_pct = $&error_n"
echo "ratio_err_pct = $&error_p"
echo "ratio_err_pct = $&error_cc"
echo "ratio_err_pct = $&error_pmin"
echo "ratio_err_pct = $&error_hvmin"

* the same figures by cell, for mismatch runs
echo "mir_err_pct = $&error_n"
echo "mir_hv_err_pct = $&error_p"
echo "mir_cc_err_pct = $&error_cc"
echo "mir_pmin_err_pct = $&error_pmin"
echo "mir_hvmin_err_pct = $&error_hvmin"
.endc
.end
