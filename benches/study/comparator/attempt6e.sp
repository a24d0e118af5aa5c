* comparator attempt of the TunePLL core: a smaller decision node (6e, as a scratch cell)
* ----------------------------------------------------------------------
* attempt6e.sp   a tunepll_vco cell that replaces the core's in the vco bench's cells
* ----------------------------------------------------------------------

* attempt 6b with a sense diode of 0.3/3.6 um and a gain device of 0.3/0.6 um, I_R = 24 I_tune and the
* bounded clamps of 6d; the core takes it with fvco buffered from the state and clamp bounds of
* 0.5/3 um twice. Its figures are in "QUARP TunePLL core" (section 2.6).

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco
xrampsource rampup pbias vdd vdd sg13_hv_pmos w='2.5u' l='15u' ng='1' m='1'
xrampupswitch vc state rampup vdd sg13_hv_pmos w='0.3u' l='3u' ng='1' m='1'
xrampdownswitch vc state rampdown vss sg13_hv_nmos w='0.3u' l='3u' ng='1' m='1'
xrampsink rampdown nbias vss vss sg13_hv_nmos w='2.5u' l='15u' ng='1' m='1'
xrampupdump updump stateb rampup vdd sg13_hv_pmos w='0.3u' l='3u'
xupdumplimit updump nbias vss vss sg13_hv_nmos w='5u' l='15u'
xrampdowndump downdump stateb rampdown vss sg13_hv_nmos w='0.3u' l='3u'
xdowndumplimit downdump pbias vdd vdd sg13_hv_pmos w='5u' l='15u'
xunit0 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xunit1 sense vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xunity0 ydrain vc vdd vdd sg13_hv_pmos w='8u' l='1.6u' ng='1' m='1'
xysteer sense state ydrain vdd sg13_hv_pmos w='1u' l='0.45u' ng='1' m='1'
xydump ydrain state vss vss sg13_hv_nmos w='1u' l='0.45u' ng='1' m='1'
xsink sense nfast vss vss sg13_hv_nmos w={KU*0.6/4*1u} l='1u'
xsensediode sense sense vss vss sg13_hv_nmos w='0.3u' l={LD} ng='1' m='1'
xgain0 decide sense vss vss sg13_hv_nmos w='0.3u' l={LGN}
xgainsource decide gmaster vdd vdd sg13_hv_pmos w={0.3u*GR} l='0.45u'
xgmaster gmaster gmaster vdd vdd sg13_hv_pmos w='0.3u' l='0.45u'
* replica of the sense diode at S K I_tune/GR and of the gain device, which sets the source
xrsrc rdiode pbias vdd vdd sg13_hv_pmos w={0.5u*0.4*KU/GR} l='3u'
xrdiode rdiode rdiode vss vss sg13_hv_nmos w='0.3u' l={LD}
xrgain gmaster rdiode vss vss sg13_hv_nmos w='0.3u' l={LGN}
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
.param GR=4 GJ=57.6 LD=3.6u LGN=0.6u KU=24
