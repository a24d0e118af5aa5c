* ----------------------------------------------------------------------
* lock_stub_relaxation.sp   a made-up TunePLL with a relaxation VCO
* ----------------------------------------------------------------------
.subckt tunepll vdd vss fref fvco isens ibias itune vctrl

* ramp on vc between vdd/3 and 2 vdd/3, a period of {per}
cvc     vc    vss 1p
rvc     vc    vss 1e12
bramp   vss   vc  i = {2 * 1p / (3 * per)} * v(vdd) * (1 - 2 * v(high))

* two comparators and a latch, as in a 555. The comparators' outputs carry 1 nF, so that
* ngspice's truncation-error test shortens the step as vc nears a trip; steps of T_ref/100
* across a trip made single periods up to 1.4 % short
bset    set   vss v = 0.5 * (1 + tanh((v(vc) - 2 * v(vdd) / 3) / 1m))
breset  reset vss v = 0.5 * (1 + tanh((v(vdd) / 3 - v(vc)) / 1m))
cset    set   vss 1n
creset  reset vss 1n
bflip   flip  vss v = v(vdd) * (v(set) + (1 - v(set)) * (1 - v(reset)) * v(high))
rstate  flip  state 1
cstate  state vss {per / 1e4}

* an ideal threshold on the latch leaves the free VCO without an operating point
bhigh   high  vss v = v(state) > v(vdd) / 2 ? 1 : 0
bfv     fvco  vss v = v(vdd) - v(state)

* tuning current, filter, supply and vctrl, as in the pulse-train stub
iit     itune vss dc {it} pulse({it} {it + spike} {tspike} 1n 1n 1n 1)
vvc     vctrl vss dc {vc}
rdd     vdd   vss {1.2 / idd}
vsn     isens vss dc 0
bfl     vss   fl  i = i(vsn)
rfl     fl    vss 1
cfl     fl    vss {tau}
bib     ibias vss i = v(fl)
.ends tunepll
