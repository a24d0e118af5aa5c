* comparator attempt of the TunePLL core: holds on the gain stage's output, driven by the first inverter
* ----------------------------------------------------------------------
* attempt2.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* the core's sense node and gain stage (G copies, G S K I_tune), with an nMOS follower and a pMOS sink
* on the gain stage's output x, both gates on the first inverter's output; the ramp and the threshold units are the core's.
* Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u'
xrampupdump vss stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xrampdowndump vdd stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u'
xsink sense nfast vss vss sg13_hv_nmos w={K*(1-S)/4*1u} l='1u'
xsensediode sense sense vss vss sg13_hv_nmos w='0.3u' l='0.45u'
* G copies of the diode's current out of x, G S K I_tune into x
xgain x sense vss vss sg13_hv_nmos w='0.3u' l='0.45u' m={G}
xgainsource x pfast vdd vdd sg13_hv_pmos w={G*S*K/4*1u} l='1u'
* stage 1, nMOS sets the switching point; both holds driven by its output
xs1sp s1p pfast vdd vdd sg13_hv_pmos w={M1/4*1u} l='1u'
xs1p o1 x s1p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs1n o1 x s1n vss sg13_hv_nmos w={WN1} l={LN1}
xs1sn s1n nfast vss vss sg13_hv_nmos w={2*M1/4*1u} l='1u'
xholdup vdd o1 x vss sg13_hv_nmos w={WH} l='0.45u'
xholddn vss o1 x x sg13_hv_pmos w={WH} l='0.45u'
* detectors and logic: o1 high while held from below (ramp up, before the trip)
xs2sp s2p pfast vdd vdd sg13_hv_pmos w={M2/4*1u} l='1u'
xs2p state o1 s2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs2n state o1 s2n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs2sn s2n nfast vss vss sg13_hv_nmos w={M2/4*1u} l='1u'
xs3sp s3p pfast vdd vdd sg13_hv_pmos w={M2/4*1u} l='1u'
xs3p stateb state s3p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xs3n stateb state s3n vss sg13_hv_nmos w='0.3u' l='0.45u'
xs3sn s3n nfast vss vss sg13_hv_nmos w={M2/4*1u} l='1u'
xb1sp b1p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb1p fvcob state b1p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb1n fvcob state b1n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb1sn b1n nfast vss vss sg13_hv_nmos w='1u' l='1u'
xb2sp b2p pfast vdd vdd sg13_hv_pmos w='1u' l='1u'
xb2p fvco fvcob b2p vdd sg13_hv_pmos w='0.3u' l='0.45u'
xb2n fvco fvcob b2n vss sg13_hv_nmos w='0.3u' l='0.45u'
xb2sn b2n nfast vss vss sg13_hv_nmos w='1u' l='1u'
.ends tunepll_vco
.param K=12 S=0.4 G=4 M1=8 M2=16 WN1=0.3u LN1=1u WH=2u
