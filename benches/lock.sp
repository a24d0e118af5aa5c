* TunePLL closed loop
* ----------------------------------------------------------------------
* lock.sp   lock from cold, f_c/f_tune by the I_sens step and by .ac, supply and ripple
* ----------------------------------------------------------------------

* the largest step is T_ref/steps; fvco's level for edges
.param fref=20e3 steps=100 edge=0.6

* the charges on these nodes are fF times mV, far below the default 1e-14 C of the
* truncation-error test; with it, steps at the VCO's edges at the cold-start current
* stopped ngspice with "timestep too small" (typ, 27 degC, 50 kHz, largest step 20 to 100 ns).
* Gear's method with 1e-15 C ran where the trapezoidal rule needed 1e-16 C and ran slower.
* The XSPICE counter below makes ngspice reduce trtol from 7 to 1 as well; with an analog
* counter in its place (benches/study/convergence/analog_counter.sp) and trtol at 7, the run
* stopped at the VCO's first decision at the cold-start current (typ, 27 degC, 50 kHz, 37.19 us)
* gmin is 1e-15 S, not ngspice's 1e-12 S. With 1e-12 S, zero-volt sources on the bias cell's and
* the loop cell's vctrl pins read 0.7 pA each out of vctrl, gmin times vctrl (slow, 27 degC,
* 2 kHz), which the pump bench, without the running loop, does not show; the loop then locked
* with DN held for 70 % of each cycle and f_c/f_tune at 2.910 there. With 1e-15 S the same run
* locked at 37 cycles with a phase offset of 0.01 % and f_c/f_tune at 2.110 (the cells of
* 7df1f12, run by hand)
.option method=gear chgtol=1e-15 gmin=1e-15

* cold start: vdd ramps from 0 V in 1 us; fref's first rising edge, cycle 1, comes half a
* period after t = 0, and its edges take T_ref/100 (10 ns edges stopped ngspice at an edge). The control sets vdd's dc value to 0 V for the transient's operating
* point, which puts every node at 0 V, and back to vdd for the .ac
vdd     vdd     0  dc {vdd} pwl(0 0 1u {vdd})
vfref   fref    0  dc 0 pulse(0 {vdd} {0.5 / fref} {0.01 / fref} {0.01 / fref} {0.49 / fref} {1 / fref})
vfr     frv     0  dc {fref}
vst     stv     0  dc {steps}
ved     edv     0  dc {edge}
vmon    itune   0  dc 0.6

* a charge qleak taken from vctrl in each reference cycle, as a steady current; 0 C in
* sign-off. make tunepll-record sets it to move the static phase offset by a known Q_p/Q_1
.param qleak=0
ileak   vctrl   0  dc {qleak * fref}

xpll    vdd 0 fref fvco isens ibias itune vctrl tunepll

* vctrl held for .ac by a bench source through a resistor of 1e15 ohm, altered to 1 ohm
vhold   hold    0  dc 0
rhold   vctrl hold 1e15

* a free relaxation VCO has no operating point, so for .ac the block's ramp node vc is held
* in the same way, at vdd and so above its upper trip; fref stays low at its dc value of 0 V.
* The detector's flip-flops have two states each and are held off through their outputs,
* which are nets of the block's top cell
vramp   ramp    0  dc 0
rramp   xpll.vc ramp 1e15
vpulse  pulse   0  dc 0
rup     xpll.up 0 1e15
rupb    xpll.upb pulse 1e15
rdn     xpll.dn 0 1e15
rdnb    xpll.dnb pulse 1e15

* detector on a source of its own; I_sens of 1 uA, stepped by 2 % at a time that the control
* sets once the loop has locked (until then 1 s, beyond every run); integrator at 0.6 V
vsens   sens    0  dc 1.2
fsens   sens isens vsensc 1
vsensc  sensc   0  dc 0
iis     0 sensc dc 1u ac 1
vtstep  tstep   0  dc 1
bstep   0 sensc i = 0.02u * min(max((time - v(tstep)) / 10n, 0), 1)
vib     ibias   0  dc 0.6

* bench counter of fvco's rising edges: a 17-bit ripple counter of XSPICE toggle flip-flops,
* read back as a voltage of one volt per edge. With the analog counter of the convergence study
* in its place (and trtol held at 1), the run at typ, 2 kHz, -40 degC went past its stop at
* 59.4 us, but the run at typ, 2 kHz, 27 degC stopped at 42.7 us, in the first decisions at the
* cold-start current (signoff sim at 7df1f12 with the bench changed), so this counter stays
acin    [fvco] [c0] countin
.model  countin adc_bridge(in_low=0.4 in_high=0.8)
aone    one countone
.model  countone d_pullup
.model  counttff d_tff
at0     one c0 NULL NULL q0 c1 counttff
at1     one c1 NULL NULL q1 c2 counttff
at2     one c2 NULL NULL q2 c3 counttff
at3     one c3 NULL NULL q3 c4 counttff
at4     one c4 NULL NULL q4 c5 counttff
at5     one c5 NULL NULL q5 c6 counttff
at6     one c6 NULL NULL q6 c7 counttff
at7     one c7 NULL NULL q7 c8 counttff
at8     one c8 NULL NULL q8 c9 counttff
at9     one c9 NULL NULL q9 c10 counttff
at10    one c10 NULL NULL q10 c11 counttff
at11    one c11 NULL NULL q11 c12 counttff
at12    one c12 NULL NULL q12 c13 counttff
at13    one c13 NULL NULL q13 c14 counttff
at14    one c14 NULL NULL q14 c15 counttff
at15    one c15 NULL NULL q15 c16 counttff
at16    one c16 NULL NULL q16 c17 counttff
acout   [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16]
+       [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16] countout
.model  countout dac_bridge(out_low=0 out_high=1)
bcount  count 0 v = v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5)
+       + 64 * v(b6) + 128 * v(b7) + 256 * v(b8) + 512 * v(b9) + 1024 * v(b10) + 2048 * v(b11)
+       + 4096 * v(b12) + 8192 * v(b13) + 16384 * v(b14) + 32768 * v(b15) + 65536 * v(b16)

.control
set num_threads=1
let fr = @vfr[dc]
let per = 1 / fr
set perv = "$&per"
let st = @vst[dc]
let lev = @ved[dc]
let vddv = @vdd[dc]
set levv = "$&lev"
let t0 = per / 2
let tmax = per / st
let tprint = per / 1000
let tend = t0 + 80 * per
set tmaxv = "$&tmax"
set tprintv = "$&tprint"
set tendv = "$&tend"

* per reference edge k (1 to 80): fvco's nearest rising edge, its phase and period in T_ref
let edges = vector(82) * 0
let phases = vector(82) * 0
let periods = vector(82) * 0
let good = vector(82) * 0

* the run goes in segments of one reference cycle, each ending half a cycle after its
* edge; the first 50 fvco edges also stop it once, for the early end of the plan
let cycle = 1
let armed = 1
let lockat = 81
let run = 0
let early = 0
let last = 0
let cend = t0 + per / 2
set cendv = "$&cend"
stop when time > $cendv
stop when v(count) > 50
alter vdd dc = 0
tran $tprintv $tendv 0 $tmaxv
let aborted = 0
while cycle <= 80
  let now = time[length(time) - 1]
  * a transient that stopped (ngspice's "timestep too small") no longer advances: the run
  * fails, and prints no lock_cycles
  if now <= last
    let aborted = 1
    echo "the transient stopped at $&now s, in cycle $&cycle"
    break
  end
  let last = now
  let cnow = v(count)
  let cn = cnow[length(cnow) - 1]
  * after 50 fvco edges, a loop whose vctrl has not left 0 V by 50 mV ends as not locked
  if armed
    if cn > 50
      let armed = 0
      let vc = v(vctrl)
      let vcn = vc[length(vc) - 1]
      delete all
      set cendv = "$&cend"
      stop when time > $cendv
      if abs(vcn) < 50m
        let early = 1
        echo "early_end = 1"
        break
      end
      resume
      continue
    end
  end
  * the edge of this cycle
  let tk = t0 + (cycle - 1) * per
  let ta = tk - per / 2 + 1n
  set tav = "$&ta"
  meas tran ca find v(count) at=$tav
  let ok = 0
  if cn - ca > 0.9
    meas tran ek when v(fvco)=$levv rise=1 from=$tav
    let edges[cycle] = ek
    let phases[cycle] = (ek - tk) / per
    let tb = ek - 1.5 * per
    if tb < 0
      let tb = 0
    end
    let tc = ek - per / 1000
    set tbv = "$&tb"
    set tcv = "$&tc"
    meas tran cb find v(count) at=$tbv
    meas tran cc find v(count) at=$tcv
    if cc - cb > 0.9
      meas tran pk when v(fvco)=$levv rise=last from=$tbv to=$tcv
      let periods[cycle] = (ek - pk) / per
      if cycle > 1
        if good[cycle - 1] >= 0
          if abs(periods[cycle] - 1) <= 0.005
            if abs(phases[cycle] - phases[cycle - 1]) < 0.005
              let ok = 1
            end
          end
        end
      end
    else
      let ok = -1
    end
  else
    let ok = -1
  end
  let good[cycle] = ok
  * one line per reference edge for the report's figure: cycle, phase and period in T_ref,
  * and I_tune over the cycle before the edge
  let tm = tk - per
  if tm < 0
    let tm = 0
  end
  set tmv = "$&tm"
  set tkv = "$&tk"
  meas tran itcyc avg i(vmon) from=$tmv to=$tkv
  let itc = -itcyc
  let ph = phases[cycle]
  let pe = periods[cycle]
  echo "edge $&cycle $&ph $&pe $&itc $&ok"
  if ok > 0
    let run = run + 1
  else
    let run = 0
  end
  * ten edges in a row: lock at the first of them, if a step and one more cycle fit by cycle 80
  if run >= 10
    let lockat = cycle - 9
    break
  end
  * at cycle 30, a VCO still above twice fref over cycles 21 to 30 ends the run
  if cycle = 30
    let tw = t0 + 19.5 * per
    set twv = "$&tw"
    meas tran cw find v(count) at=$twv
    if cn - cw > 20
      let early = 2
      echo "early_end = 2"
      break
    end
  end
  * a lock must start by cycle 69, so that its step and one more cycle end by cycle 80
  if cycle - run >= 69
    break
  end
  let cycle = cycle + 1
  let cend = t0 + (cycle - 0.5) * per
  set cendv = "$&cend"
  delete all
  stop when time > $cendv
  if armed
    stop when v(count) > 50
  end
  resume
end

let cnow = v(count)
let vcycles = cnow[length(cnow) - 1]
let now = time[length(time) - 1]
let rcycles = (now - t0) / per + 1
echo "vco_cycles = $&vcycles"
if lockat < 70
  * the I_sens step at cycle n + 10, and one more cycle
  let tsn = t0 + (lockat + 9) * per
  let tfin = tsn + per
  alter vtstep dc = $&tsn
  delete all
  set tfinv = "$&tfin"
  stop when time > $tfinv
  resume
  delete all
  let now = time[length(time) - 1]
  if now < tfin - per / 1000
    let aborted = 1
    echo "the transient stopped at $&now s, after the step"
  end
  let rcycles = (now - t0) / per + 1
end
echo "ref_cycles = $&rcycles"
rusage trantime tranpoints
let lockcycles = lockat
if aborted = 0
  echo "lock_cycles = $&lockcycles"
end
if lockat < 70 and aborted = 0
  * the lock window, edges n to n + 10
  let tn = t0 + (lockat - 1) * per
  let tw = tn + 10 * per
  set tnv = "$&tn"
  set twv = "$&tw"
  let tq = tw - per / 2
  set tqv = "$&tq"
  meas tran ew when v(fvco)=$levv rise=1 from=$tqv
  let ftune = 10 / (ew - edges[lockat])
  let offset = 0
  let k = lockat
  while k < lockat + 10
    let offset = offset + phases[k]
    let k = k + 1
  end
  let offset = 10 * offset
  meas tran supply avg i(vdd) from=$tnv to=$twv
  meas tran itmean avg i(vmon) from=$tnv to=$twv
  meas tran vcmean avg v(vctrl) from=$tnv to=$twv
  let idd = -1e6 * supply
  let itm = -itmean
  set itmv = "$&itm"
  set vcmv = "$&vcmean"

  * f_c by the step: tau to 63.2 % of the I_bias step
  let ib = -i(vib)
  let tsb = tsn - 10n
  set tsbv = "$&tsb"
  set tsnv = "$&tsn"
  meas tran ib0 find ib at=$tsbv
  meas tran ib1 find ib at=$tfinv
  let target = ib0 + 0.632 * (ib1 - ib0)
  set targetv = "$&target"
  let above = ib - $targetv
  meas tran tcross when above=0 cross=1 from=$tsnv
  let fcstep = 1 / (2 * pi * (tcross - tsn))
  let ratio = fcstep / ftune

  * ripple: i(itune) averaged over T_ref/100, its largest departure from the window's mean;
  * the average is a difference of the exact (trapezoidal) charge, taken on an even grid
  let charge = integ(-i(vmon))
  set tranplot = "$curplot"
  linearize charge
  let tu = time
  let du = tu[1] - tu[0]
  let win = floor($perv / 100 / du + 0.5)
  let ia = floor($tnv / du + 0.5)
  let ib2 = floor($twv / du + 0.5)
  let hi = charge[ia + win, ib2]
  let lo = charge[ia, ib2 - win]
  let slid = (hi - lo) / (win * du)
  let ripple = 100 * vecmax(abs(slid - $itmv)) / $itmv
  set ripplev = "$&ripple"
  setplot $tranplot

  echo "phase_offset_pct = $&offset"
  echo "ftune_hz = $&ftune"
  echo "fc_step_hz = $&fcstep"
  echo "fc_ratio = $&ratio"
  echo "idd_ua = $&idd"
  echo "ripple_pct = $ripplev"
  echo "vctrl_mean = $vcmv"
  let itpa = 1e12 * $itmv
  echo "itune_pa = $&itpa"
  let ftv = ftune
  set ftunev = "$&ftv"

  * f_c by .ac at the locked operating point: vctrl held at its mean over the window, vc at
  * vdd and the detector's outputs off
  alter vdd dc = $&vddv
  alter @vdd[pwl] = [ 0 $&vddv 1 $&vddv ]
  alter vtstep dc = 1
  alter vhold dc = $vcmv
  alter rhold resistance = 1
  alter vramp dc = $&vddv
  alter rramp resistance = 1
  alter vpulse dc = $&vddv
  alter rup resistance = 1
  alter rupb resistance = 1
  alter rdn resistance = 1
  alter rdnb resistance = 1
  * the pseudo-transient's step and length follow T_ref, as the transient's largest step does:
  * a fixed step of 20 us missed the point at typ, 27 degC, 50 kHz, and T_ref/25 found it
  * there at 2, 10 and 50 kHz
  let opstep = per / 25
  let opstop = per * 20
  set opstepv = "$&opstep"
  set opstopv = "$&opstop"
  optran 1 1 1 $opstepv $opstopv 0
  op
  let itop = -i(vmon)
  let vop = v(vdd)
  let operr = 100 * (itop / $itmv - 1)
  echo "ac_vdd = $&vop"
  echo "ac_itune_err_pct = $&operr"
  * where Newton's method finds no point, ngspice's pseudo-transient takes the sources at
  * time 0, so vdd's ramp is made flat at vdd and the step of I_sens is moved out above;
  * a point off vdd gives no f_c
  if abs(vop - vddv) < 1m
    let fstart = $ftunev / 100
    let fstop = $ftunev * 100
    set fstartv = "$&fstart"
    set fstopv = "$&fstop"
    ac dec 100 $fstartv $fstopv
    let gain = abs(i(vib))
    let g3 = gain[0] / sqrt(2)
    meas ac fcac when gain=g3 fall=1
    let ratioac = fcac / $ftunev
    echo "fc_ratio_ac = $&ratioac"
  else
    echo "the .ac operating point is not at vdd"
  end
end
.endc
.end
