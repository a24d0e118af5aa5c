* comparator attempt of the TunePLL core: a copy of the units' current into a TIA node
* ----------------------------------------------------------------------
* attempt3.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* the units into a diode, a x1 copy of their current against K I_tune on the decision node d, held by
* a pMOS feedback device biased from a replica of the inverter's switching point; the ramp and the threshold units are the core's.
* Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
* ramp (unchanged)
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u'
xrampupdump vss stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdowndump vdd stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u'
* units straight into the decision node
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u'
* reference sink of K I_tune (nfast carries 4 I_tune in 1/1)
xsensediode sense sense vss vss sg13_hv_nmos w='1u' l='0.45u'
xcopy d sense vss vss sg13_hv_nmos w='1u' l='0.45u'
xjsrc d pfast vdd vdd sg13_hv_pmos w={K/4*1u} l='1u'
* stage 1: starved, pMOS sets the switching point (p starve 2x), TIA feedback pMOS
xs1sp s1p pfast vdd vdd sg13_hv_pmos w={2*M1/4*1u} l='1u'
xs1p o1 d s1p vdd sg13_hv_pmos w={WP} l='0.45u'
xs1n o1 d s1n vss sg13_hv_nmos w='1u' l='0.45u'
xs1sn s1n nfast vss vss sg13_hv_nmos w={M1/4*1u} l='1u'
xfb o1 vfb d vdd sg13_hv_pmos w={WF} l={LF}
* replica: pMOS diode like stage 1's at M1 I_tune, then the feedback device's diode at IF I_tune
xr1 r1 r1 vdd vdd sg13_hv_pmos w={WP} l='0.45u'
xr1s r1 nfast vss vss sg13_hv_nmos w={(M1-IFB)/4*1u} l='1u'
xr2 r1 vfb vfb vdd sg13_hv_pmos w={WF} l={LF}
xr2s vfb nfast vss vss sg13_hv_nmos w={IFB/4*1u} l='1u'
* stages 2 and 3 direct coupled, same form
xs2sp s2p pfast vdd vdd sg13_hv_pmos w={2*M2/4*1u} l='1u'
xs2p o2 o1 s2p vdd sg13_hv_pmos w={WP} l='0.45u'
xs2n o2 o1 s2n vss sg13_hv_nmos w='1u' l='0.45u'
xs2sn s2n nfast vss vss sg13_hv_nmos w={M2/4*1u} l='1u'
xs3sp s3p pfast vdd vdd sg13_hv_pmos w={2*M3/4*1u} l='1u'
xs3p stateb o2 s3p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs3n stateb o2 s3n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs3sn s3n nfast vss vss sg13_hv_nmos w={M3/4*1u} l='1u'
xs4sp s4p pfast vdd vdd sg13_hv_pmos w={M3/4*1u} l='1u'
xs4p state stateb s4p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs4n state stateb s4n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs4sn s4n nfast vss vss sg13_hv_nmos w={M3/4*1u} l='1u'
* fvco buffer
xb1sp b1p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb1p fvcob state b1p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb1n fvcob state b1n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb1sn b1n nfast vss vss sg13_hv_nmos w='1u' l='1u'
xb2sp b2p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb2p fvco fvcob b2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb2n fvco fvcob b2n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb2sn b2n nfast vss vss sg13_hv_nmos w='1u' l='1u'
.ends tunepll_vco
.param K=12 M1=8 M2=8 M3=16 IFB=1 WP=2u WF=1u LF=0.45u
