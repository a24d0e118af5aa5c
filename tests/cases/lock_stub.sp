* lock_stub.sp   a made-up TunePLL for the lock bench's own measures
* ----------------------------------------------------------------------
* fvco is a pulse train of period {per}, first rising at {first}; itune sinks {it} with an
* optional spike; the filter is one pole of time constant {tau} from I_sens to I_bias; vdd
* draws {idd} through a resistor; vctrl sits at {vc}
.subckt tunepll vdd vss fref fvco isens ibias itune vctrl
vfv     fvco vss pulse(0 1.2 {first} 1n 1n {per / 2} {per})
iit     itune vss dc {it} pulse({it} {it + spike} {tspike} 1n 1n 1n 1)
vvc     vctrl vss dc {vc}
rdd     vdd vss {1.2 / idd}
vsn     isens vss dc 0
bfl     vss fl i = i(vsn)
rfl     fl vss 1
cfl     fl vss {tau}
bib     ibias vss i = v(fl)
.ends tunepll
