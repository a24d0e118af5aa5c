* hysteretic comparator of the TunePLL VCO
* ----------------------------------------------------------------------
* comparator.sp   V_thvco from a DC sweep of vc in both directions
* ----------------------------------------------------------------------

* hysteresis ln((1+Y)/(1+1/X)) of X = 1, Y = 2, a first slope factor, and the size
* of a threshold unit, which a test holds to the core's
.param fref=20e3 hyst=0.405465 guess=1.55
.param unitw=8u unitl=1.6u

* supply, temperature and the forced I_tune
vdd     vdd     0  dc {vdd}
vfref   fref    0  dc {fref}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
btemp   kelvin  0  v = temper + 273.15
iforce  0  nbias   dc 100p
vmon    itune   0  dc 0.6

* bias and VCO, vc held by the sweep
xbias   vdd 0 vdd nbias pbias pfast nfast itune tunepll_bias
xvco    vdd 0 nbias pbias pfast nfast vc fvco 0 vdd 0 vdd tunepll_vco
vsweep  vc 0 dc 0.6

* C_vco of this corner, measured on a second array
xcaps   cvref cbref 0 tunepll_caps
vcv     cvref 0 dc 0.6 ac 1
vcb     cbref 0 dc 0.6

* one threshold unit with its gate at the trip, for the slope factor n_t
vunitg  unitg   0  dc 0.7
vunit   udrain  0  dc 0.6
xunit   udrain unitg vdd vdd sg13_hv_pmos w={unitw} l={unitl}

.control
set num_threads=1
* an operating point that Newton's method misses falls back to a pseudo-transient, whose
* default 2 ns left pbias near vdd at pA currents; 10 ms settles every bias line
optran 1 1 1 1u 10m 0
op
let fr = v(fref)
let hy = v(hyst)
let gs = v(guess)
set hyv = "$&hy"
set gsv = "$&gs"
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
set utv = "$&ut"
set frv = "$&fr"
ac lin 1 1meg 1meg
let cv = abs(imag(i(vcv))) / (2 * pi * 1e6)
set cvv = "$&cv"

* first pass at the guessed slope factor, second at the measured V_thvco
let it = 2 * $gsv * $utv * $hyv * $cvv * $frv
alter iforce dc = $&it
dc vsweep 0.3 1.15 1m
meas dc up1 when v(xvco.state)=0.6 rise=1
set up1v = "$&up1"
dc vsweep 1.15 0.3 -1m
meas dc dn1 when v(xvco.state)=0.6 fall=1
let it = 2 * ($up1v - dn1) * $cvv * $frv
set itv = "$&it"
alter iforce dc = $&it
let lo = dn1 - 12m
let hi = $up1v + 12m
set lov = "$&lo"
set hiv = "$&hi"

dc vsweep $lov $hiv 0.1m
meas dc up when v(xvco.state)=0.6 rise=1
set upv = "$&up"
dc vsweep $hiv $lov -0.1m
meas dc dn when v(xvco.state)=0.6 fall=1
set dnv = "$&dn"

* n_t from the unit's current 5 mV either side of the rising trip
let lo5 = $upv - 5m
let hi5 = $upv + 5m
set lo5v = "$&lo5"
set hi5v = "$&hi5"
alter vunitg dc = $lo5v
op
let ilo = i(vunit)
set ilov = "$&ilo"
alter vunitg dc = $hi5v
op
let nt = 10m / ($utv * ln(abs($ilov / i(vunit))))
set ntv = "$&nt"

let vth = $upv - $dnv
let hand = $ntv * $utv * $hyv
let err = 100 * (vth / hand - 1)
let itpa = $itv * 1e12
let vthm = 1000 * vth
echo "vthvco_mv = $&vthm"
echo "trip_up = $upv"
echo "trip_dn = $dnv"
echo "itune_pa = $&itpa"
let cvf = $cvv * 1e15
echo "cvco_ff = $&cvf"
echo "n_t = $ntv"
echo "vthvco_err_pct = $&err"
.endc
.end
