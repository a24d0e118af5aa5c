* V-to-I of TunePLL
* ----------------------------------------------------------------------
* vtoi.sp   I_tune against vctrl, cold-start current and slope factor n_i
* ----------------------------------------------------------------------

* the locked I_tune at 50 kHz for the cold-start bound: X = 1, Y = 2 and the
* slope factor of the plan's table
.param hyst=0.405465 guess=1.55 fmax=50e3

* supply, temperature and the control voltage
vdd     vdd     0  dc {vdd}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
vfmax   fmax    0  dc {fmax}
btemp   kelvin  0  v = temper + 273.15
vctrl   vctrl   0  dc 0
vmon    itune   0  dc 0.6

* bias cell on its own: the V-to-I feeds the master, the monitor copies it
xbias   vdd 0 vctrl nbias pbias pfast nfast itune tunepll_bias

* C_vco of this corner
xcaps   cvr cbr 0 tunepll_caps
vcvr    cvr 0 dc 0.6 ac 1
vcbr    cbr 0 dc 0.6

.control
set num_threads=1
* an operating point that Newton's method misses falls back to a pseudo-transient, whose
* default 2 ns left pbias near vdd at pA currents; 10 ms settles every bias line
optran 1 1 1 1u 10m 0
op
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
set utv = "$&ut"
let hy = v(hyst)
let gs = v(guess)
let fm = v(fmax)
set hyv = "$&hy"
set gsv = "$&gs"
set fmv = "$&fm"
ac lin 1 1meg 1meg
let cv = abs(imag(i(vcvr))) / (2 * pi * 1e6)
set cvv = "$&cv"

* I_tune from the monitor against vctrl
dc vctrl 0 1.2 1m
let itune = -i(vmon)
meas dc cold find itune at=0
let locked = 2 * $gsv * $utv * $hyv * $cvv * $fmv
set lockedv = "$&locked"
let above = itune - $lockedv
meas dc vlock when above=0 cross=1
let above1 = itune - 1.2 * $lockedv
meas dc vlock1 when above1=0 cross=1
let ni = (vlock - vlock1) / ($utv * ln(1.2))
let locked2 = $lockedv / 25
set locked2v = "$&locked2"
let above2 = itune - $locked2v
meas dc vlock2 when above2=0 cross=1
let above3 = itune - 1.2 * $locked2v
meas dc vlock3 when above3=0 cross=1
let ni2 = (vlock2 - vlock3) / ($utv * ln(1.2))
let ratio = cold / $lockedv
let coldna = cold * 1e9
echo "cold_na = $&coldna"
echo "cold_ratio = $&ratio"
echo "vctrl_lock_50k = $&vlock"
echo "n_i = $&ni"
echo "vctrl_lock_2k = $&vlock2"
echo "n_i_2k = $&ni2"
let niratio = ni / ni2
echo "n_i_ratio = $&niratio"
.endc
.end
