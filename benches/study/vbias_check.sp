* V_bias capacitance by charge, C_unit study
* ----------------------------------------------------------------------
* vbias_check.sp   C_gg and C_dd from a 10 mV ramp, tt, 27 degC
* ----------------------------------------------------------------------

* models and temperature
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 27

* supply
vdd  vdd  0  dc 1.2

* Junction areas are left to the kit's own one-finger formula, so that
* this deck is a second path to the study's drawn values as well.

* M2, lv nMOS 0.5/0.5 at 1 uA, drain at 0.6 V, ramp on the gate
xm2    m2d   m2g   0     0     sg13_lv_nmos  w=0.5u  l=0.5u
vm2d   m2d   0     dc 0.6
vm2b   m2b   0     dc 0
vm2g   m2g   m2b   dc 0  pwl(0 -5m 10n -5m 20n 5m 30n 5m)

* M4, hv pMOS 1/1 at 100 pA, well and source on vdd, drain at 0.6 V, ramp on the gate
xm4    m4d   m4g   vdd   vdd   sg13_hv_pmos  w=1u  l=1u
vm4d   m4d   0     dc 0.6
vm4b   m4b   0     dc 0.7
vm4g   m4g   m4b   dc 0  pwl(0 -5m 10n -5m 20n 5m 30n 5m)

* M3, hv pMOS 1/1 at 100 pA, well and source on vdd, ramp on the drain at V_bias
xm3    m3d   m3g   vdd   vdd   sg13_hv_pmos  w=1u  l=1u
vm3g   m3g   0     dc 0.7
vm3b   m3b   0     dc 0.4
vm3d   m3d   m3b   dc 0  pwl(0 -5m 10n -5m 20n 5m 30n 5m)

.control
{osdi}
set num_threads=1

* bias by sweeps of each device's own source
dc vm2b 0 1.2 1m
meas dc m2_gate when i(vm2d)=-1u cross=1
alter vm2b dc = $&m2_gate
alter vm3b dc = $&m2_gate
dc vm4b 0 1.2 1m
meas dc m4_gate when i(vm4d)=100p cross=1
alter vm4b dc = $&m4_gate
dc vm3g 0 1.2 1m
meas dc m3_gate when i(vm3d)=100p cross=1
alter vm3g dc = $&m3_gate

* 10 mV in 10 ns through the bias; the static current, the mean of the
* flat parts before and after the ramp, is taken off the ramp's mean current
tran 0.05n 30n
meas tran m2_ramp avg i(vm2g) from=12n to=18n
meas tran m2_low avg i(vm2g) from=4n to=9n
meas tran m2_high avg i(vm2g) from=22n to=28n
meas tran m4_ramp avg i(vm4g) from=12n to=18n
meas tran m4_low avg i(vm4g) from=4n to=9n
meas tran m4_high avg i(vm4g) from=22n to=28n
meas tran m3_ramp avg i(vm3d) from=12n to=18n
meas tran m3_low avg i(vm3d) from=4n to=9n
meas tran m3_high avg i(vm3d) from=22n to=28n
let m2_cgg = -(m2_ramp - (m2_low + m2_high) / 2) / 1e6
let m4_cgg = -(m4_ramp - (m4_low + m4_high) / 2) / 1e6
let m3_cdd = -(m3_ramp - (m3_low + m3_high) / 2) / 1e6
echo "check corner=tt temperature=27 role=m2 device=sg13_lv_nmos w=0.5 l=0.5 current=1e-06 = $&m2_cgg"
echo "check corner=tt temperature=27 role=m4 device=sg13_hv_pmos w=1 l=1 current=1e-10 = $&m4_cgg"
echo "check corner=tt temperature=27 role=m3 device=sg13_hv_pmos w=1 l=1 current=1e-10 = $&m3_cdd"
.endc
.end
