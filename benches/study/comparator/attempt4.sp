* comparator attempt of the TunePLL core: a feedback pair from replicas, three direct-coupled stages
* ----------------------------------------------------------------------
* attempt4.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* a x1 copy, limited to 2 K I_tune, against K I_tune on x; the first inverter held by an nMOS and a pMOS
* feedback device whose gates come from replicas I_f away from the switching point; three
* inverters of the same current density after it; the ramp and the threshold units are the core's.
* Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u'
xrampupdump vss stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdowndump vdd stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u'
* units into a diode; a copy of their current sinks from x against J = K I_tune
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u'
xsensediode sense sense vss vss sg13_hv_nmos w={WD} l={LD}
xcopy x sense lim vss sg13_hv_nmos w={WD} l={LD}
xlim lim nfast vss vss sg13_hv_nmos w={2*K/4*1u} l='1u'
xjsrc x pfast vdd vdd sg13_hv_pmos w={K/4*1u} l='1u'
* stage 1 held at its switching point by a feedback pair biased from a replica
xs1sp s1p pfast vdd vdd sg13_hv_pmos w={M1/4*1u} l='1u'
xs1p o1 x s1p vdd sg13_hv_pmos w={WP} l='0.45u'
xs1n o1 x s1n vss sg13_hv_nmos w={WN} l='0.45u'
xs1sn s1n nfast vss vss sg13_hv_nmos w={2*M1/4*1u} l='1u'
xfbp o1 vfbp x x sg13_hv_pmos w={WF} l={LF}
xfbn o1 vfbn x vss sg13_hv_nmos w={WF} l={LF}
* replica: r at the switching point, vfbp and vfbn a feedback device's gate-source away
xr1 r r vss vss sg13_hv_nmos w={WN} l='0.45u'
xr1s r pfast vdd vdd sg13_hv_pmos w={M1/4*1u} l='1u'
xrp r vfbp vfbp r sg13_hv_pmos w={WF} l={LF}
xrps vfbp nfast vss vss sg13_hv_nmos w='0.3u' l={1.2u/IFB}
xrn vfbn vfbn r vss sg13_hv_nmos w={WF} l={LF}
xrns vfbn pfast vdd vdd sg13_hv_pmos w='0.3u' l={1.2u/IFB}
* stages 2 to 4 direct coupled, the same as stage 1
xs2sp s2p pfast vdd vdd sg13_hv_pmos w={M2/4*1u} l='1u'
xs2p o2 o1 s2p vdd sg13_hv_pmos w={WP} l='0.45u'
xs2n o2 o1 s2n vss sg13_hv_nmos w={WN} l='0.45u'
xs2sn s2n nfast vss vss sg13_hv_nmos w={2*M2/4*1u} l='1u'
xs3sp s3p pfast vdd vdd sg13_hv_pmos w={M3/4*1u} l='1u'
xs3p stateb o2 s3p vdd sg13_hv_pmos w={WP} l='0.45u'
xs3n stateb o2 s3n vss sg13_hv_nmos w={WN} l='0.45u'
xs3sn s3n nfast vss vss sg13_hv_nmos w={2*M3/4*1u} l='1u'
xs4sp s4p pfast vdd vdd sg13_hv_pmos w={2*M3/4*1u} l='1u'
xs4p state stateb s4p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs4n state stateb s4n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs4sn s4n nfast vss vss sg13_hv_nmos w={M3/4*1u} l='1u'
xb1sp b1p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb1p fvcob state b1p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb1n fvcob state b1n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb1sn b1n nfast vss vss sg13_hv_nmos w='1u' l='1u'
xb2sp b2p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb2p fvco fvcob b2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb2n fvco fvcob b2n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb2sn b2n nfast vss vss sg13_hv_nmos w='1u' l='1u'
.ends tunepll_vco
.param K=8 M1=12 M2=12 M3=12 IFB=0.1 WP=2u WN=2u WF=1u LF=0.45u WD=1u LD=0.45u
