* charge pump of TunePLL
* ----------------------------------------------------------------------
* pump.sp   UP and DN currents and charges, switch charge and the buffer's offset
* ----------------------------------------------------------------------

* vctrl is held by a bench source at its locked value, the vctrl at which the V-to-I gives
* I_tune = 2 V_thvco C_vco fref (V_thvco = guess U_t hyst, as in benches/vtoi.sp). The pump's
* switches are driven by bench pulses through 1 ohm on the loop cell's nets up, upb, dn and
* dnb, which the detector's starved gates cannot move against: an UP pulse of lead T_ref, a DN
* pulse as long, and both together for T_ref/50, as a reset pulse, one a cycle; each starts
* half a cycle into its cycle with edges of T_ref/100, and fref and fvco stay low. Then the
* hold opens on C_loop, and one more DN pulse as long moves I_tune by K_I times lead
.param fref=20e3 hyst=0.405465 guess=1.55 lead=0.25

* the loop cell's edges stopped the trapezoidal rule with "timestep too small" (typ, 27 degC,
* 2 and 50 kHz), as in the lock bench, whose Gear's method and charge tolerance this takes
.option method=gear chgtol=1e-15

* supply, reference, temperature and the hand inputs
vdd     vdd     0  dc {vdd}
vfr     frv     0  dc {fref}
vhyst   hyst    0  dc {hyst}
vguess  guess   0  dc {guess}
vlead   leadv   0  dc {lead}
btemp   kelvin  0  v = temper + 273.15

* the bias cell and the loop cell as in tunepll, with C_loop, and I_tune on the monitor. The
* loop cell has a supply of its own, at 0 V for the operating point, the .ac and the search
* for vctrl, so that its flip-flops have one state there, and ramped to vdd in 1 us from the
* transient's start with the pulses' off levels. vctrl is held through a bench conductance of
* 1 S times v(rel), which falls to 0 at the release: a bench switch there (ron 1 ohm) stopped
* the search for vctrl near 1.05 V to 1.1 V at -40 degC and is open in .ac. The operating
* point is found at 0.5 V, where the V-to-I carries nA even at -40 degC
vhold   held    0  dc 0.5
bhold   held    vctrl i = (v(held) - v(vctrl)) * v(rel)
xcloop  vctrl   0  tunepll_cloop
vmon    itune   0  dc 0.6
vddl    vddl    0  dc 0 pwl(0 0 1u {vdd})
xbias   vdd 0 vctrl nbias pbias pfast nfast itune tunepll_bias
xloop   vddl 0 fref fvco nbias pbias pfast nfast vctrl up upb dn dnb tunepll_loop
vfref   fref    0  dc 0
vfvco   fvco    0  dc 0

* C_vco of this corner, for the locked current
xcaps   cvr cbr 0 tunepll_caps
vcvr    cvr 0 dc 0.6 ac 1
vcbr    cbr 0 dc 0.6

* the pulses: UP at 4.5 T_ref, DN at 5.5 T_ref, both at 6.5 T_ref for T_ref/50, after four
* cycles in which the loop cell's bias lines settle from its supply's ramp; the hold opens at
* 7.5 T_ref and DN comes again at 8.5 T_ref
.param per={1 / fref} ed={0.01 / fref} pl={lead / fref} pr={0.02 / fref}
vrel    rel     0  dc 1 pwl(0 1 {7.5*per} 1 {7.5*per+ed} 0)
vup     upd     0  dc 0 pwl(0 0
+       {4.5*per} 0 {4.5*per+ed} {vdd} {4.5*per+pl} {vdd} {4.5*per+pl+ed} 0
+       {6.5*per} 0 {6.5*per+ed} {vdd} {6.5*per+pr} {vdd} {6.5*per+pr+ed} 0)
vupb    upbd    0  dc 0 pwl(0 0 1u {vdd}
+       {4.5*per} {vdd} {4.5*per+ed} 0 {4.5*per+pl} 0 {4.5*per+pl+ed} {vdd}
+       {6.5*per} {vdd} {6.5*per+ed} 0 {6.5*per+pr} 0 {6.5*per+pr+ed} {vdd})
vdn     dnd     0  dc 0 pwl(0 0
+       {5.5*per} 0 {5.5*per+ed} {vdd} {5.5*per+pl} {vdd} {5.5*per+pl+ed} 0
+       {6.5*per} 0 {6.5*per+ed} {vdd} {6.5*per+pr} {vdd} {6.5*per+pr+ed} 0
+       {8.5*per} 0 {8.5*per+ed} {vdd} {8.5*per+pl} {vdd} {8.5*per+pl+ed} 0)
vdnb    dnbd    0  dc 0 pwl(0 0 1u {vdd}
+       {5.5*per} {vdd} {5.5*per+ed} 0 {5.5*per+pl} 0 {5.5*per+pl+ed} {vdd}
+       {6.5*per} {vdd} {6.5*per+ed} 0 {6.5*per+pr} 0 {6.5*per+pr+ed} {vdd}
+       {8.5*per} {vdd} {8.5*per+ed} 0 {8.5*per+pl} 0 {8.5*per+pl+ed} {vdd})
rup     up      upd   1
rupb    upb     upbd  1
rdn     dn      dnd   1
rdnb    dnb     dnbd  1

.control
set num_threads=1
* an operating point that Newton's method misses falls back to a pseudo-transient, whose step
* and length follow T_ref, as in the lock and openloop benches
let per = 1 / @vfr[dc]
let opstep = per / 25
let opstop = per * 20
set opstepv = "$&opstep"
set opstopv = "$&opstop"
optran 1 1 1 $opstepv $opstopv 0
op
let ut = 1.380649e-23 * v(kelvin) / 1.602176634e-19
set utv = "$&ut"
let hy = v(hyst)
let gs = v(guess)
let fr = v(frv)
let ld = v(leadv)
set hyv = "$&hy"
set gsv = "$&gs"
set frv = "$&fr"
set ldv = "$&ld"
* C_vco, and the capacitance on vctrl (C_loop and the devices', the loop cell unpowered)
alter vhold ac = 1
ac lin 1 1meg 1meg
let cv = abs(imag(i(vcvr))) / (2 * pi * 1e6)
let cl = abs(imag(i(vhold))) / (2 * pi * 1e6)
set cvv = "$&cv"
set clv = "$&cl"
alter vhold ac = 0

* the locked vctrl: I_tune against vctrl, where it crosses 2 V_thvco C_vco fref; the search
* ends at 1.02 V, above every locked vctrl of the table's points (0.51 V to 0.97 V)
dc vhold 0.3 1.02 1m
let itune = -i(vmon)
let locked = 2 * $gsv * $utv * $hyv * $cvv * $frv
set lockedv = "$&locked"
let above = itune - $lockedv
meas dc vlock when above=0 cross=1
set vlockv = "$&vlock"
alter vhold dc = $vlockv
* the V-to-I's slope factor n_i over vlock +- 5 mV
let va = $vlockv - 5m
let vb = $vlockv + 5m
meas dc ita find itune at=$&va
meas dc itb find itune at=$&vb
let ni = 10m / ($utv * ln(ita / itb))
set niv = "$&ni"

* ten and a half reference cycles at a largest step of T_ref/1000
let tp = 1 / $frv
set tpv = "$&tp"
let tstop = 10.4 * tp
let tmax = tp / 1000
set tstopv = "$&tstop"
set tmaxv = "$&tmax"
tran $tmaxv $tstopv 0 $tmaxv
rusage trantime tranpoints

* current into vctrl from the pump: i(vhold) is positive where the pump sources into vctrl
let ipump = i(vhold)
let dl = $ldv * $tpv
* idle: the quarter cycle before the reset pulse
let ta = 6.2 * $tpv
let tb = 6.45 * $tpv
meas tran idle avg ipump from=$&ta to=$&tb
meas tran itlock avg i(vmon) from=$&ta to=$&tb
* UP's and DN's currents over the middle of their pulses
let t1 = 4.5 * $tpv + 0.5 * dl
let t2 = 4.5 * $tpv + 0.95 * dl
meas tran iupavg avg ipump from=$&t1 to=$&t2
let t3 = 5.5 * $tpv + 0.5 * dl
let t4 = 5.5 * $tpv + 0.95 * dl
meas tran idnavg avg ipump from=$&t3 to=$&t4
* charges of each cycle less the idle current: the UP, the DN and the reset pulse's cycle
let pq = ipump - idle
let q = integ(pq)
let c1 = 4.45 * $tpv
let c2 = 5.45 * $tpv
let c3 = 6.45 * $tpv
let c4 = 7.35 * $tpv
meas tran q1 find q at=$&c1
meas tran q2 find q at=$&c2
meas tran q3 find q at=$&c3
meas tran q4 find q at=$&c4
* the buffer's output against vctrl while idle
let off = v(xloop.vbuf) - v(vctrl)
meas tran offavg avg off from=$&ta to=$&tb
* K_I: the hold open from 7.5 T_ref, I_tune over the quarter cycle before the last DN pulse
* and over the last half cycle, which the bias line's filter leaves settled; vctrl's step
let t5 = 8.2 * $tpv
let t6 = 8.45 * $tpv
let t7 = 9.85 * $tpv
let t8 = 10.35 * $tpv
meas tran itbefore avg i(vmon) from=$&t5 to=$&t6
meas tran itafter avg i(vmon) from=$&t7 to=$&t8
meas tran vbefore avg v(vctrl) from=$&t5 to=$&t6
meas tran vafter avg v(vctrl) from=$&t7 to=$&t8

let iup = idle - iupavg
let idn = idnavg - idle
let ratio = idn / iup
let it = -itlock
let share = 100 * (idn + iup) / 2 / it
let qup = 1e15 * (q2 - q1)
let qdn = 1e15 * (q3 - q2)
let qzero = 1e15 * (q4 - q3)
* the switches' own charge in each pulse: the pulse's charge less its current times its length
let qswup = qup + 1e15 * iup * dl
let qswdn = qdn - 1e15 * idn * dl
let offmv = 1e3 * offavg
let idlefa = 1e15 * idle
let iuppa = 1e12 * iup
let idnpa = 1e12 * idn
let itpa = 1e12 * it
let kistep = ln(itbefore / itafter) / $ldv
let dvmv = 1e3 * (vafter - vbefore)
let clff = 1e15 * $clv
let cvff = 1e15 * $cvv
echo "vctrl_lock = $vlockv"
echo "itune_pa = $&itpa"
echo "up_pa = $&iuppa"
echo "dn_pa = $&idnpa"
echo "dn_up_ratio = $&ratio"
echo "pump_share_pct = $&share"
echo "q_up_fc = $&qup"
echo "q_dn_fc = $&qdn"
echo "q_zero_fc = $&qzero"
echo "q_switch_up_fc = $&qswup"
echo "q_switch_dn_fc = $&qswdn"
echo "idle_fa = $&idlefa"
echo "buffer_offset_mv = $&offmv"
echo "n_i = $niv"
echo "c_vctrl_ff = $&clff"
echo "c_vco_ff = $&cvff"
echo "dv_step_mv = $&dvmv"
echo "ki_step = $&kistep"
.endc
.end
