* comparator attempt of the TunePLL core: a smaller decision node (6c)
* ----------------------------------------------------------------------
* attempt6c.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* attempt 6b with the gain device and the diode of one length, a gain of 4 by width; the ramp, the units and the logic are the core's.
* Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u' ng='1' m='1'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u' ng='1' m='1'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u' ng='1' m='1'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u' ng='1' m='1'
xrampupdump vss stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u' ng='1' m='1'
xrampdowndump vdd stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u' ng='1' m='1'
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u' ng='1' m='1'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u' ng='1' m='1'
xsink sense nfast vss vss sg13_hv_nmos w='1.8u' l='1u' ng='1' m='1'
xsensediode sense sense vss vss sg13_hv_nmos w='0.3u' l='0.45u' ng='1' m='1'
xgain0 decide sense vss vss sg13_hv_nmos w={0.3u*GG} l='0.45u'
xgainsource decide gmaster vdd vdd sg13_hv_pmos w={0.3u*GR} l='0.45u'
xgmaster gmaster gmaster vdd vdd sg13_hv_pmos w='0.3u' l='0.45u'
* replica of the sense diode at S K I_tune/GR and of the gain device, which sets the source
xrsrc rdiode pbias vdd vdd sg13_hv_pmos w={0.5u*0.4*12/GR} l='3u'
xrdiode rdiode rdiode vss vss sg13_hv_nmos w='0.3u' l='0.45u'
xrgain gmaster rdiode vss vss sg13_hv_nmos w={0.3u*GG} l='0.45u'
xinv1starvep inv1p pfast vdd vdd sg13_hv_pmos w='4u' l='1u' ng='1' m='1'
xinv1p stateb decide inv1p vdd sg13_hv_pmos w='0.3u' l='0.45u' ng='1' m='1'
xinv1n stateb decide inv1n vss sg13_hv_nmos w='0.3u' l='0.45u' ng='1' m='1'
xinv1starven inv1n nfast vss vss sg13_hv_nmos w='4u' l='1u' ng='1' m='1'
xinv2starvep inv2p pfast vdd vdd sg13_hv_pmos w='4u' l='1u' ng='1' m='1'
xinv2p state stateb inv2p vdd sg13_hv_pmos w='0.3u' l='0.45u' ng='1' m='1'
xinv2n state stateb inv2n vss sg13_hv_nmos w='0.3u' l='0.45u' ng='1' m='1'
xinv2starven inv2n nfast vss vss sg13_hv_nmos w='4u' l='1u' ng='1' m='1'
xinv3starvep inv3p pfast vdd vdd sg13_hv_pmos w='4u' l='1u' ng='1' m='1'
xinv3p fvcob stateb inv3p vdd sg13_hv_pmos w='0.3u' l='0.45u' ng='1' m='1'
xinv3n fvcob stateb inv3n vss sg13_hv_nmos w='0.3u' l='0.45u' ng='1' m='1'
xinv3starven inv3n nfast vss vss sg13_hv_nmos w='4u' l='1u' ng='1' m='1'
xinv4starvep inv4p pfast vdd vdd sg13_hv_pmos w='4u' l='1u' ng='1' m='1'
xinv4p fvco fvcob inv4p vdd sg13_hv_pmos w='0.3u' l='0.45u' ng='1' m='1'
xinv4n fvco fvcob inv4n vss sg13_hv_nmos w='0.3u' l='0.45u' ng='1' m='1'
xinv4starven inv4n nfast vss vss sg13_hv_nmos w='4u' l='1u' ng='1' m='1'
.ends tunepll_vco
.param GR=4 GJ=57.6 GG=4
