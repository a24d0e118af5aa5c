* comparator attempt of the TunePLL core: a chain of held nodes
* ----------------------------------------------------------------------
* attempt5.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* the gain stage's output o1 held by the second inverter's feedback pair, the third inverter a
* transconductor into o3, held by the fourth; o2 and o4 carry the signal; two logic inverters; the ramp and the threshold units are the core's.
* Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u'
xrampupdump vss stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdowndump vdd stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u'
* units into a diode that carries all their current
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u'
xsensediode sense sense vss vss sg13_hv_nmos w={WD} l={LD}
* gain stage: G copies of the diode against G K I_tune, its output o1 held by stage 2
xgain o1 sense lim vss sg13_hv_nmos w={WD} l={LD} m={G}
xlim lim nfast vss vss sg13_hv_nmos w={(G*K+LIM)/4*1u} l='1u'
xgainsource o1 pfast vdd vdd sg13_hv_pmos w={G*K/4*1u} l='1u'
* stage 2: starved inverter o1 -> o2 with a feedback pair o2 -> o1 (holds o1)
xs2sp s2p pfast vdd vdd sg13_hv_pmos w={MS/4*1u} l='1u'
xs2p o2 o1 s2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs2n o2 o1 s2n vss sg13_hv_nmos w={WN} l='0.45u'
xs2sn s2n nfast vss vss sg13_hv_nmos w={2*MS/4*1u} l='1u'
xf2p o2 vfbp o1 o1 sg13_hv_pmos w={WF} l={LF}
xf2n o2 vfbn o1 vss sg13_hv_nmos w={WF} l={LF}
* stage 3: transconductor o2 -> o3
xs3sp s3p pfast vdd vdd sg13_hv_pmos w={MS/8*1u} l='1u'
xs3p o3 o2 s3p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs3n o3 o2 s3n vss sg13_hv_nmos w={WN/2} l='0.45u'
xs3sn s3n nfast vss vss sg13_hv_nmos w={MS/4*1u} l='1u'
* stage 4: o3 -> o4 with a feedback pair (holds o3)
xs4sp s4p pfast vdd vdd sg13_hv_pmos w={MS/4*1u} l='1u'
xs4p o4 o3 s4p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs4n o4 o3 s4n vss sg13_hv_nmos w={WN} l='0.45u'
xs4sn s4n nfast vss vss sg13_hv_nmos w={2*MS/4*1u} l='1u'
xf4p o4 vfbp o3 o3 sg13_hv_pmos w={WF} l={LF}
xf4n o4 vfbn o3 vss sg13_hv_nmos w={WF} l={LF}
* replica: r at the inverters' switching point, the feedback gates I_f away from it
xr1 r r vss vss sg13_hv_nmos w={WN} l='0.45u'
xr1s r pfast vdd vdd sg13_hv_pmos w={MS/4*1u} l='1u'
xrp r vfbp vfbp r sg13_hv_pmos w={WF} l={LF}
xrps vfbp nfast vss vss sg13_hv_nmos w='0.3u' l={1.2u/IFB}
xrn vfbn vfbn r vss sg13_hv_nmos w={WF} l={LF}
xrns vfbn pfast vdd vdd sg13_hv_pmos w='0.3u' l={1.2u/IFB}
* logic: o4 -> state -> stateb (state rises as vc rises through the upper trip)
xs5sp s5p pfast vdd vdd sg13_hv_pmos w={MS5/4*1u} l='1u'
xs5p state o4 s5p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs5n state o4 s5n vss sg13_hv_nmos w={WN} l='0.45u'
xs5sn s5n nfast vss vss sg13_hv_nmos w={2*MS5/4*1u} l='1u'
xs6sp s6p pfast vdd vdd sg13_hv_pmos w={MS5/4*1u} l='1u'
xs6p stateb state s6p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs6n stateb state s6n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs6sn s6n nfast vss vss sg13_hv_nmos w={MS5/4*1u} l='1u'
xb1sp b1p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb1p fvcob state b1p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb1n fvcob state b1n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb1sn b1n nfast vss vss sg13_hv_nmos w='1u' l='1u'
xb2sp b2p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb2p fvco fvcob b2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb2n fvco fvcob b2n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb2sn b2n nfast vss vss sg13_hv_nmos w='1u' l='1u'
.ends tunepll_vco
.param K=8 G=1 LIM=6 MS=24 MS5=12 IFB=0.3 WN=1u WF=4u LF=0.45u WD=1u LD=0.45u
