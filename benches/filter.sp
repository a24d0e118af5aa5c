* log-domain low-pass filter of TunePLL
* ----------------------------------------------------------------------
* filter.sp   f_c by .ac and by a +2 % step of I_sens, at the forced I_tune
* ----------------------------------------------------------------------

* hysteresis ln((1+Y)/(1+1/X)) of X = 1, Y = 2, and a first slope factor; the
* step comes after a tenth of a reference period
.param fref=20e3 hyst=0.405465 guess=1.55
.param tstep={0.1 / fref}

* supply, temperature and the forced I_tune
vdd     vdd     0  dc {vdd}
vfref   fref    0  dc {fref}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
btemp   kelvin  0  v = temper + 273.15
iforce  0  nbias   dc 100p
vmon    itune   0  dc 0.6

* bias, the VCO held at vc for V_thvco, the filter and the arrays
xbias   vdd 0 vdd nbias pbias pfast nfast itune tunepll_bias
xvco    vdd 0 nbias pbias pfast nfast vc fvco 0 vdd 0 vdd tunepll_vco
vsweep  vc 0 dc 0.6
xfilter vdd 0 nbias pbias isens ibias vbias tunepll_filter
xcaps   vc vbias 0 tunepll_caps

* C_bias of this corner, measured on a second array
xcref   cvr cbr 0 tunepll_caps
vcvr    cvr 0 dc 0.6
vcbr    cbr 0 dc 0.6 ac 1

* detector current with its +2 % step, and the integrator node held at 0.6 V
iis     0  isens  dc 1u ac 1 pwl(0 1u {tstep} 1u {tstep + 10n} 1.02u)
vib     ibias  0  dc 0.6

* one M3 at I_tune, for the slope factor of the filter
iprobe  mprobe 0  dc 100p
xprobe  mprobe mprobe vdd vdd sg13_hv_pmos w=0.8u l=1u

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
set hyv = "$&hy"
set gsv = "$&gs"
alter iis ac = 0
alter vsweep ac = 1
ac lin 1 1meg 1meg
let cv = abs(imag(i(vsweep))) / (2 * pi * 1e6)
set cvv = "$&cv"
let cb = abs(imag(i(vcbr))) / (2 * pi * 1e6)
set cbv = "$&cb"
alter vsweep ac = 0
alter iis ac = 1
alter vcbr ac = 0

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
alter iforce dc = $itv
* vc held above the window, where the comparator has one state only
alter vsweep dc = $hiv

* slope factor of M3 at I_tune, from I_tune and 1.2 I_tune
alter iprobe dc = $itv
op
let v1 = v(mprobe)
set v1v = "$&v1"
let it12 = 1.2 * $itv
alter iprobe dc = $&it12
op
let nf = ($v1v - v(mprobe)) / ($utv * ln(1.2))
set nfv = "$&nf"

* f_c by .ac: the -3 dB point of I_bias/I_sens
let fstart = $frv / 100
let fstop = $frv * 100
set fstartv = "$&fstart"
set fstopv = "$&fstop"
ac dec 100 $fstartv $fstopv
let gain = abs(i(vib))
let g3 = gain[0] / sqrt(2)
meas ac fcac when gain=g3 fall=1
set fcacv = "$&fcac"

* f_c by the step: tau to 63.2 % of the I_bias step
let period = 1 / $frv
let stop = 3.1 * period
let step = period / 2000
let tb = 0.1 * period - 50n
let ts = 0.1 * period
set stopv = "$&stop"
set stepv = "$&step"
set tbv = "$&tb"
set tsv = "$&ts"
tran $stepv $stopv
let ib = -i(vib)
meas tran ib0 find ib at=$tbv
meas tran ib1 find ib at=$stopv
let target = ib0 + 0.632 * (ib1 - ib0)
set targetv = "$&target"
let above = ib - $targetv
meas tran tcross when above=0 cross=1
let tau = tcross - $tsv
let fcstep = 1 / (2 * pi * tau)

let hand = $itv / (2 * pi * $nfv * $utv * $cbv)
let acerr = 100 * ($fcacv / hand - 1)
let itpa = $itv * 1e12
echo "fc_ac_hz = $fcacv"
echo "fc_step_hz = $&fcstep"
echo "fc_hand_hz = $&hand"
echo "fc_err_pct = $&acerr"
echo "n_f = $nfv"
echo "itune_pa = $&itpa"
let cbf = $cbv * 1e15
echo "cbias_ff = $&cbf"
.endc
.end
