* V_bias node capacitance, C_unit study
* ----------------------------------------------------------------------
* vbias.sp   M2, M3 and M4 capacitance on V_bias by .ac
* ----------------------------------------------------------------------

* models and temperature
.lib {models}/cornerMOSlv.lib mos_{corner}
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temperature}

* supply and the common gate sweep
vdd     vdd    0  dc 1.2
vsweep  sweep  0  dc 0

* devices, junctions drawn as in leak.sp; the terminal on V_bias is driven by its own source with ac 1
{devices}

.control
{osdi}
set num_threads=1

* gates of M2 and M4 set at their currents, each before the next plot hides its sweep
dc vsweep 0 1.2 1m
{first}

* M3, drain at V_bias (the gate voltage of the smaller M2)
{drains}
dc vsweep 0 1.2 1m
{second}

* operating point, then capacitance from the current into the driven terminal
op
{currents}
ac lin 1 {frequency} {frequency}
{capacitances}
.endc
.end
