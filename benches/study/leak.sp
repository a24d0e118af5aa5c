* switch off current, C_unit study
* ----------------------------------------------------------------------
* leak.sp   sg13_hv off current against channel length
* ----------------------------------------------------------------------

* models and temperature
.lib {models}/cornerMOShv.lib mos_{corner}
.temp {temperature}

* supply
vdd  vdd  0  dc 1.2

* switches, gate and bulk on their source, drains held by their sources;
* drain and source are one finger of the kit's PCell, Cnt_c + Cnt_a + Cnt_f beside the gate
{devices}

.control
{osdi}
set num_threads=1
op

* off current into the drain, positive for both types
{figures}
.endc
.end
