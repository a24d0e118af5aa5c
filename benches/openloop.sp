* open-loop core of TunePLL
* ----------------------------------------------------------------------
* openloop.sp   f_c/f_vco, supply current and V_bias load at the forced I_tune
* ----------------------------------------------------------------------

* hysteresis ln((1+Y)/(1+1/X)) of X = 1, Y = 2, a first slope factor, and the step
* of I_sens after six reference periods
.param fref=20e3 hyst=0.405465 guess=1.55
.param tstep={1u + 6 / fref}

* the array's wiring on the cvco and cbias nets, from Magic (make caparray-wiring),
* and the sizes of a threshold unit and of M3, which a test holds to the core's
.param cvcowire=9.405f cbiaswire=0.691f
.param unitw=8u unitl=1.6u m3w=0.8u m3l=1u

* supply, temperature and the forced I_tune
vdd     vdd     0  dc {vdd}
vfref   fref    0  dc {fref}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
btemp   kelvin  0  v = temper + 273.15
vwire   wire    0  dc {cbiaswire}
iforce  0  nbias   dc 100p
vmon    itune   0  dc 0.6

* the core's cells, wired as in tunepll, with the proportional path's pulses off
xbias   vdd 0 vdd nbias pbias pfast nfast itune tunepll_bias
xvco    vdd 0 nbias pbias pfast nfast vc fvco 0 vdd 0 vdd tunepll_vco
xfilter vdd 0 nbias pbias isens ibias vbias tunepll_filter
xcaps   vc vbias 0 tunepll_caps
cvcow   vc      0  {cvcowire}
cbiasw  vbias   0  {cbiaswire}

* vc held by the sweep through a bench switch that opens 1 us into the run; the
* switch is open in .ac, so a bench resistor holds vc there
vsweep  pre 0 dc 0.6
vhold   hold 0 dc 1 pwl(0 1 1u 1 1.001u 0)
shold   vc pre hold 0 holdswitch
rac     vc pre 1e16
.model  holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e16

* detector and integrator, each on a source of its own; a probe current on V_bias
vsens   sens 0 dc 1.2
fsens   sens isens vsensc 1
vsensc  sensc 0 dc 0
iis     0  sensc  dc 1u ac 1 pwl(0 1u {tstep} 1u {tstep + 10n} 1.02u)
vib     ibias  0  dc 0.6
icap    0 vbias  dc 0 ac 0

* C_vco and C_bias of this corner, measured on a second array
xcref   cvr cbr 0 tunepll_caps
vcvr    cvr 0 dc 0.6 ac 1
vcbr    cbr 0 dc 0.6 ac 1

* replicas for the slope factors: a threshold unit with its gate at the trip, M3 at I_tune
vunitg  unitg   0  dc 0.7
vunitd  unitd   0  dc 0.6
xunit   unitd unitg vdd vdd sg13_hv_pmos w={unitw} l={unitl}
iprobe  mprobe  0  dc 100p
xprobe  mprobe mprobe vdd vdd sg13_hv_pmos w={m3w} l={m3l}

.control
set num_threads=1
* an operating point that Newton's method misses falls back to a pseudo-transient, whose
* default 2 ns left pbias near vdd at pA currents. Its step decides whether the running VCO's
* operating point is found: a fixed 1 us stopped with "timestep too small" at typ, 50 kHz,
* 85 degC, 3, 5 and 10 us at fs, 50 kHz, -40 degC, and 20 us in samples 8, 21 and 40 of typ,
* 27 degC, 10 kHz, while 100 ns took 7 to 17 min at -40 degC. The step and the length follow
* T_ref, as in the lock bench: T_ref/25 and 20 T_ref, from whose end Newton's method finishes
* the point (10 ms at 0.8 us took 129 s against 45 s at fs, 50 kHz, -40 degC)
let opper = 1 / @vfref[dc]
let opstep = opper / 25
let opstop = opper * 20
set opstepv = "$&opstep"
set opstopv = "$&opstop"
optran 1 1 1 $opstepv $opstopv 0
op
let fr = v(fref)
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
set utv = "$&ut"
set frv = "$&fr"
let hy = v(hyst)
let gs = v(guess)
let cw = v(wire)
set hyv = "$&hy"
set gsv = "$&gs"
set cwv = "$&cw"

* C_vco with the comparator's gates, and the array's own C_vco and C_bias, with the
* I_sens source quiet until the filter's own .ac
alter iis ac = 0
alter rac resistance = 1
alter vsweep ac = 1
ac lin 1 1meg 1meg
let cv = abs(imag(i(vsweep))) / (2 * pi * 1e6)
let cb = abs(imag(i(vcbr))) / (2 * pi * 1e6)
let ca = abs(imag(i(vcvr))) / (2 * pi * 1e6)
set cvv = "$&cv"
set cbv = "$&cb"
set cav = "$&ca"
alter vsweep ac = 0
alter vcbr ac = 0
alter vcvr ac = 0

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
set vthv = "$&vth"
let it = 2 * vth * $cvv * $frv
set itv = "$&it"
alter iforce dc = $itv
let mid = ($upv + dn) / 2
set midv = "$&mid"

* capacitance on vc just below the window (rising, 1 + Y units on) and just above it
* (falling, 1 + 1/X units on), where the comparator has one state only; the ramp
* spends one half period in each
alter vsweep ac = 1
alter vsweep dc = $lov
ac lin 1 1meg 1meg
let clo = abs(imag(i(vsweep))) / (2 * pi * 1e6)
set clov = "$&clo"
alter vsweep dc = $hiv
ac lin 1 1meg 1meg
let chi = abs(imag(i(vsweep))) / (2 * pi * 1e6)
let cvc = ($clov + chi) / 2
set cvcv = "$&cvc"
alter vsweep ac = 0

* slope factor of a threshold unit at the rising trip, and of M3 at I_tune
let ga = $upv - 5m
let gb = $upv + 5m
set gav = "$&ga"
set gbv = "$&gb"
alter vunitg dc = $gav
op
let ia = i(vunitd)
set iav = "$&ia"
alter vunitg dc = $gbv
op
let ntt = 10m / ($utv * ln(abs($iav / i(vunitd))))
set ntv = "$&ntt"
alter iprobe dc = $itv
op
let v1 = v(mprobe)
set v1v = "$&v1"
let it12 = 1.2 * $itv
alter iprobe dc = $&it12
op
let nf = ($v1v - v(mprobe)) / ($utv * ln(1.2))
set nfv = "$&nf"

* f_c by .ac, with vc held
alter iis ac = 1
let fstart = $frv / 100
let fstop = $frv * 100
set fstartv = "$&fstart"
set fstopv = "$&fstop"
ac dec 100 $fstartv $fstopv
let gain = abs(i(vib))
let g3 = gain[0] / sqrt(2)
meas ac fcac when gain=g3 fall=1
set fcacv = "$&fcac"

* capacitance on V_bias at a hundred times f_c, from the probe current
alter iis ac = 0
alter icap ac = 1
let fprobe = 100 * $fcacv
set fprobev = "$&fprobe"
ac lin 1 $fprobev $fprobev
let ctotal = imag(1 / v(vbias)) / (2 * pi * $fprobev)
set ctv = "$&ctotal"
alter icap ac = 0
alter iis ac = 1

* f_c by the I_sens step, with vc held by the bench resistor
let period = 1 / $frv
let ta = 1u + 2 * period
let tb = 1u + 6 * period
let stop = tb + 3 * period
let tc = 1u + 8 * period
set tcv = "$&tc"
let step = period / 1000
set stopv = "$&stop"
set stepv = "$&step"
set tav = "$&ta"
set tbv = "$&tb"
alter rac resistance = 1
tran $stepv $stopv
let ib = -i(vib)
let tb0 = $tbv - 50n
meas tran ib0 find ib at=$&tb0
meas tran ib1 find ib at=$stopv
let target = ib0 + 0.632 * (ib1 - ib0)
set targetv = "$&target"
let above = ib - $targetv
meas tran tcross when above=0 cross=1 from=$tbv
let tau = tcross - $tbv
let fcstep = 1 / (2 * pi * tau)
set fcstepv = "$&fcstep"

* the VCO running from 1 us: f_vco over two periods from the second reference period,
* and the supply current over reference periods 2 to 6
alter rac resistance = 1e16
tran $stepv $tcv
rusage trantime tranpoints
let swing = v(vc) - $midv
meas tran t1 when swing=0 rise=1 from=$tav
meas tran t2 when swing=0 rise=3 from=$tav
let fv = 2 / (t2 - t1)
meas tran supply avg i(vdd) from=$tav to=$tbv
let vcocycles = fv * ($tcv - 1u)
echo "ref_cycles = 8"
echo "vco_cycles = $&vcocycles"

* the signed systematic terms: load on vc and on V_bias, the comparator's lengthening
* of the period and the two slope factors, against the ratio's error
let rac = $fcacv / fv
let rstep = $fcstepv / fv
let idd = 1e6 * (-supply + $itv)
let share = 100 * ($ctv - $cbv) / $cbv
let cdev = 1e15 * ($ctv - $cbv - $cwv)
let vcshare = 100 * ($cvcv / $cav - 1)
let ideal = $itv / (2 * $vthv * $cvcv)
let delay = 100 * (ideal / fv - 1)
let slope = 100 * ($ntv / $nfv - 1)
let hand = $hyv * $cav / (pi * $cbv)
let err = 100 * (rac / hand - 1)
let gap = vcshare - share
let terms = vcshare - share + delay + slope
let itpa = $itv * 1e12
echo "fc_ratio_ac = $&rac"
echo "fc_ratio_step = $&rstep"
echo "fvco_hz = $&fv"
echo "fc_ac_hz = $fcacv"
echo "fc_step_hz = $fcstepv"
echo "idd_ua = $&idd"
echo "vbias_share_pct = $&share"
echo "vbias_devices_ff = $&cdev"
echo "vc_share_pct = $&vcshare"
echo "share_gap_pct = $&gap"
echo "delay_pct = $&delay"
echo "slope_pct = $&slope"
echo "ratio_err_pct = $&err"
echo "terms_pct = $&terms"
echo "n_t = $ntv"
echo "n_f = $nfv"
echo "itune_pa = $&itpa"
.endc
.end
