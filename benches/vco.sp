* current-starved relaxation VCO of TunePLL
* ----------------------------------------------------------------------
* vco.sp   f_vco at the forced I_tune of fref, and a decade beyond
* ----------------------------------------------------------------------

* hysteresis ln((1+Y)/(1+1/X)) of X = 1, Y = 2, a first slope factor, and the
* decade beyond fref: down from 2 kHz, up from 50 kHz
.param fref=20e3 hyst=0.405465 guess=1.55
.param decade={fref < 1e4 ? 0.1 : 10}

* supply, temperature and the forced I_tune
vdd     vdd     0  dc {vdd}
vfref   fref    0  dc {fref}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
vdecade decade  0  dc {decade}
btemp   kelvin  0  v = temper + 273.15
iforce  0  nbias   dc 100p
vmon    itune   0  dc 0.6

* bias and VCO on supplies of their own, for the comparator's current; the array's
* cbias is left on a held node
vddb    vddb    0  dc {vdd}
vddc    vddc    0  dc {vdd}
xbias   vddb 0 vddb nbias pbias pfast nfast itune tunepll_bias
xvco    vddc 0 nbias pbias pfast nfast vc fvco 0 vddc 0 vddc tunepll_vco
xcaps   vc cbias 0 tunepll_caps
vcb     cbias 0 dc 0.6

* vc is held by the sweep through a bench switch, which opens 1 us into each run;
* the switch is open in .ac, so a bench resistor holds vc there
vsweep  pre 0 dc 0.6 ac 1
vhold   hold 0 dc 1 pwl(0 1 1u 1 1.001u 0)
shold   vc pre hold 0 holdswitch
rac     vc pre 1e16
.model  holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e16

.control
set num_threads=1
* an operating point that Newton's method misses falls back to a pseudo-transient, whose
* default 2 ns left pbias near vdd at pA currents; 10 ms settles every bias line
optran 1 1 1 1u 10m 0
op
let fr = v(fref)
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
set utv = "$&ut"
set frv = "$&fr"
let hy = v(hyst)
let gs = v(guess)
let dc10 = v(decade)
set hyv = "$&hy"
set gsv = "$&gs"
set decv = "$&dc10"

* capacitance on vc: the array and the comparator's gates
* vc is held by the bench resistor until the VCO runs: held by the switch alone, the
* sweeps left the rising branch at the falling trip (fast, 2 kHz, 27 degC)
alter rac resistance = 1
ac lin 1 1meg 1meg
let cv = abs(imag(i(vsweep))) / (2 * pi * 1e6)
set cvv = "$&cv"

* V_thvco at a first I_tune, then I_tune = 2 V_thvco C_vco fref and V_thvco again
let it = 2 * $gsv * $utv * $hyv * $cvv * $frv
alter iforce dc = $&it
dc vsweep 0.3 1.15 1m
meas dc up1 when v(xvco.state)=0.6 rise=1
set up1v = "$&up1"
dc vsweep 1.15 0.3 -1m
meas dc dn1 when v(xvco.state)=0.6 fall=1
let it = 2 * ($up1v - dn1) * $cvv * $frv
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
let vth = $upv - dn
let it = 2 * vth * $cvv * $frv
set itv = "$&it"
set vthv = "$&vth"
let mid = ($upv + dn) / 2
set midv = "$&mid"
* vc held above the window, where the comparator has one state only
alter vsweep dc = $hiv
alter iforce dc = $itv

* f_vco over six periods after the start, from the ramp on vc crossing the middle of the
* window, and again from fvco; the two differ where fvco has a glitch
let period = 1 / $frv
let stop = 1u + 16 * period
let step = period / 1000
set stepv = "$&step"
set stopv = "$&stop"
alter rac resistance = 1e16
tran $stepv $stopv
let swing = v(vc) - $midv
meas tran t1 when swing=0 rise=4
meas tran t2 when swing=0 rise=10
meas tran e1 when v(fvco)=0.6 rise=4
meas tran e2 when v(fvco)=0.6 rise=10
let fv = 6 / (t2 - t1)
let fe = 6 / (e2 - e1)
let glitch = 100 * (fe / fv - 1)
set fvv = "$&fv"
set glv = "$&glitch"

* fvco's rising edges over the same six periods, less six: a glitch at a trip adds one
let high = v(fvco) gt 0.6
let npts = length(high)
let rising = high[1,$&npts - 1] gt high[0,$&npts - 2]
let later = time[1,$&npts - 1] ge t1
let inside = later and (time[1,$&npts - 1] lt t2)
let edges = mean(rising and inside) * length(rising)
let extra = edges - 6
set extrav = "$&extra"

* the comparator and logic: the VCO cell's supply less the ramp's I_tune, and the bias
* cell's less its pMOS master's I_tune, the fast masters being the comparator's own
set t1v = "$&t1"
set t2v = "$&t2"
meas tran icell avg i(vddc) from=$t1v to=$t2v
meas tran ibias avg i(vddb) from=$t1v to=$t2v
let mult = (-icell - ibias) / $itv - 2
set multv = "$&mult"

* a decade beyond
let itd = $itv * $decv
alter iforce dc = $&itd
let period = 1 / ($frv * $decv)
let stop = 1u + 20 * period
let step = period / 1000
let late = 8 * period
set stepv = "$&step"
set stopv = "$&stop"
set latev = "$&late"
tran $stepv $stopv
meas tran top max v(vc) from=$latev
meas tran bottom min v(vc) from=$latev
let swing = v(vc) - (top + bottom) / 2
meas tran t3 when swing=0 rise=3
meas tran t4 when swing=0 rise=7
let fd = 4 / (t4 - t3)

let ideal = $itv / (2 * $vthv * $cvv)
let delay = 100 * (ideal / $fvv - 1)
let lin = 100 * (fd / ($fvv * $decv) - 1)
let itpa = $itv * 1e12
let cvf = $cvv * 1e15
let vthm = $vthv * 1000
echo "fvco_hz = $fvv"
echo "fvco_edges_pct = $glv"
echo "fvco_extra_edges = $extrav"
echo "comparator_itune = $multv"
echo "fvco_decade_hz = $&fd"
echo "fvco_err_pct = $&delay"
echo "decade_err_pct = $&lin"
echo "itune_pa = $&itpa"
echo "cvc_ff = $&cvf"
echo "vthvco_mv = $&vthm"
.endc
.end
