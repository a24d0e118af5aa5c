* loop cell attempt of TunePLL: rail-starved detector, one-sided proportional path, V-to-I pair
* ----------------------------------------------------------------------
* attempt1.sp   tunepll_bias, tunepll_vco, tunepll_loop and tunepll in place of the core's
* ----------------------------------------------------------------------

* A loop cell of 62 devices in place of 148: a tri-state detector of two flip-flops of D = 1
* and a reset gate (nine static gates of 0.3/0.45 um hv devices on one starved rail each
* side, each rail a copy of 64 I_tune from the fvco buffer's masters); an aid of two series
* switches that adds 8 pump units while DN is high and fvco low; the pump, its dummies and
* its buffer as in the core. The proportional path sinks 0.4 I_tune from the rising ramp's
* diode during UP and from the falling ramp's diode during DN (8 devices in place of 16).
* The V-to-I is an hv nMOS pair on a tail that copies a long pMOS with its gate on vss, so
* that no device is driven into deep triode at the cold start. The comparator's sink has a
* master of its own. Written by the core's generator with these changes; its runs and why
* it was not taken are in "QUARP TunePLL core", section 9.7.

.subckt tunepll_bias vdd vss vctrl nbias pbias pfast nfast itune
xvtoiref vref vss vdd vdd sg13_hv_pmos w=0.3u l=50u m=1
xvrefdiode vref vref vss vss sg13_hv_nmos w=0.3u l=6u m=1
xvtoitail vtoisrc vref vss vss sg13_hv_nmos w=0.3u l=6u m=1
xvtoidump vdd vctrl vtoisrc vss sg13_hv_nmos w=2u l=1u m=1
xvtoi pbias vref vtoisrc vss sg13_hv_nmos w=2u l=1u m=1
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xnfeed nbias pbias vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xmaster nbias nbias vss vss sg13_hv_nmos w=2.5u l=15u m=1
xpfastfeed pfast nbias vss vss sg13_hv_nmos w=2u l=3u m=1
xpfastdiode pfast pfast vdd vdd sg13_hv_pmos w=1u l=1u m=1
xnfastfeed nfast pbias vdd vdd sg13_hv_pmos w=2u l=3u m=1
xnfastdiode nfast nfast vss vss sg13_hv_nmos w=1u l=1u m=1
xmonitor itune nbias vss vss sg13_hv_nmos w=2.5u l=15u m=1
xnfastcap vss nfast vss vss sg13_hv_nmos w=5u l=5u m=1
xpfastcap vdd pfast vdd vdd sg13_hv_pmos w=5u l=5u m=1
.ends tunepll_bias

.subckt tunepll_vco vdd vss nbias pbias pfast nfast vc fvco up upb dn dnb pbuf nbuf
xvcopfeed pvco nbias vss vss sg13_hv_nmos w=2.5u l=15u m=1
xvcopdiode pvco pvco vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xvconfeed nvco pbias vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xvcondiode nvco nvco vss vss sg13_hv_nmos w=2.5u l=15u m=1
xrampsource rampup pvco vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xrampupswitch vc state rampup vdd sg13_hv_pmos w=0.3u l=3u m=1
xrampdownswitch vc state rampdown vss sg13_hv_nmos w=0.3u l=3u m=1
xrampsink rampdown nvco vss vss sg13_hv_nmos w=2.5u l=15u m=1
xrampupdump updump stateb rampup vdd sg13_hv_pmos w=0.3u l=3u m=1
xupdumplimit updump nbias vss vss sg13_hv_nmos w=1u l=3u m=1
xrampdowndump downdump stateb rampdown vss sg13_hv_nmos w=0.3u l=3u m=1
xdowndumplimit downdump pbias vdd vdd sg13_hv_pmos w=1u l=3u m=1
xpropfeed propn pbias vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xpropdiode propn propn vss vss sg13_hv_nmos w=2.5u l=3u m=1
xfastersink faster propn vss vss sg13_hv_nmos w=1u l=3u m=1
xfasteron pvco up faster vss sg13_hv_nmos w=0.3u l=3u m=1
xfasteroff vdd upb faster vss sg13_hv_nmos w=0.3u l=3u m=1
xslowersink slower propn vss vss sg13_hv_nmos w=1u l=3u m=1
xsloweron nvco dn slower vss sg13_hv_nmos w=0.3u l=3u m=1
xsloweroff vdd dnb slower vss sg13_hv_nmos w=0.3u l=3u m=1
xunit0 sense vc vdd vdd sg13_hv_pmos w=8u l=1.6u m=1
xunit1 sense vc vdd vdd sg13_hv_pmos w=8u l=1.6u m=1
xunity0 ydrain vc vdd vdd sg13_hv_pmos w=8u l=1.6u m=1
xysteer sense state ydrain vdd sg13_hv_pmos w=1u l=0.45u m=1
xydump ydrain state vss vss sg13_hv_nmos w=1u l=0.45u m=1
xsink sense nref vss vss sg13_hv_nmos w='3.6u' l='1u' ng='1' m='1'
xnreffeed nref pbias vdd vdd sg13_hv_pmos w='2u' l='3u' ng='1' m='1'
xnrefdiode nref nref vss vss sg13_hv_nmos w='1u' l='1u' ng='1' m='1'
xsensediode sense sense vss vss sg13_hv_nmos w=0.3u l=3.6u m=1
xgain decide sense vss vss sg13_hv_nmos w=0.3u l=0.6u m=1
xgainsource decide gainmaster vdd vdd sg13_hv_pmos w=1.2u l=0.45u m=1
xgainmaster gainmaster gainmaster vdd vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xgainreplica gainmaster replica vss vss sg13_hv_nmos w=0.3u l=0.6u m=1
xreplicadiode replica replica vss vss sg13_hv_nmos w=0.3u l=3.6u m=1
xreplicafeed replica pbias vdd vdd sg13_hv_pmos w=1.2u l=3u m=1
xpbuffeed pbuf nbias vss vss sg13_hv_nmos w=2u l=3u m=1
xpbufdiode pbuf pbuf vdd vdd sg13_hv_pmos w=1u l=1u m=1
xnbuffeed nbuf pbias vdd vdd sg13_hv_pmos w=2u l=3u m=1
xnbufdiode nbuf nbuf vss vss sg13_hv_nmos w=1u l=1u m=1
xnbufcap vss nbuf vss vss sg13_hv_nmos w=5u l=5u m=1
xpbufcap vdd pbuf vdd vdd sg13_hv_pmos w=5u l=5u m=1
xinv1starvep inv1p pfast vdd vdd sg13_hv_pmos w=4u l=1u m=1
xinv1p stateb decide inv1p vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xinv1n stateb decide inv1n vss sg13_hv_nmos w=0.3u l=0.45u m=1
xinv1starven inv1n nfast vss vss sg13_hv_nmos w=4u l=1u m=1
xinv2starvep inv2p pfast vdd vdd sg13_hv_pmos w=4u l=1u m=1
xinv2p state stateb inv2p vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xinv2n state stateb inv2n vss sg13_hv_nmos w=0.3u l=0.45u m=1
xinv2starven inv2n nfast vss vss sg13_hv_nmos w=4u l=1u m=1
xinv3starvep inv3p pbuf vdd vdd sg13_hv_pmos w=4u l=1u m=1
xinv3p fvcob state inv3p vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xinv3n fvcob state inv3n vss sg13_hv_nmos w=0.3u l=0.45u m=1
xinv3starven inv3n nbuf vss vss sg13_hv_nmos w=4u l=1u m=1
xinv4starvep inv4p pbuf vdd vdd sg13_hv_pmos w=4u l=1u m=1
xinv4p fvco fvcob inv4p vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xinv4n fvco fvcob inv4n vss sg13_hv_nmos w=0.3u l=0.45u m=1
xinv4starven inv4n nbuf vss vss sg13_hv_nmos w=4u l=1u m=1
.ends tunepll_vco

.subckt tunepll_loop vdd vss fref fvco nbias pbias pbuf nbuf vctrl up upb dn dnb
xrailpstarve railp pbuf vdd vdd sg13_hv_pmos w=16u l=1u m=1
xrailnstarve railn nbuf vss vss sg13_hv_nmos w=16u l=1u m=1
xupmn0 upm fref upmn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupmn1 upmn0s0 upx railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupmp0 upm fref railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupmp1 upm upx railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupxn0 upx upm upxn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupxn1 upxn0s0 rstb railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupxp0 upx upm railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupxp1 upx rstb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupbn0 upb rstb upbn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupbn1 upbn0s0 fref upbn1s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupbn2 upbn1s0 upm railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupbn3 upbn0s0 up railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupbp0 upb rstb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupbp1 upb fref upbp1s0 vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupbp2 upb upm upbp1s0 vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupbp3 upbp1s0 up railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xupn0 up upb railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xupp0 up upb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnmn0 dnm fvco dnmn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnmn1 dnmn0s0 dnx railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnmp0 dnm fvco railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnmp1 dnm dnx railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnxn0 dnx dnm dnxn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnxn1 dnxn0s0 rstb railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnxp0 dnx dnm railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnxp1 dnx rstb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnbn0 dnb rstb dnbn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnbn1 dnbn0s0 fvco dnbn1s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnbn2 dnbn1s0 dnm railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnbn3 dnbn0s0 dn railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnbp0 dnb rstb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnbp1 dnb fvco dnbp1s0 vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnbp2 dnb dnm dnbp1s0 vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnbp3 dnbp1s0 dn railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xdnn0 dn dnb railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xdnp0 dn dnb railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xrstbn0 rstb up rstbn0s0 vss sg13_hv_nmos w=0.3u l=0.45u m=1
xrstbn1 rstbn0s0 dn railn vss sg13_hv_nmos w=0.3u l=0.45u m=1
xrstbp0 rstb up railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xrstbp1 rstb dn railp vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xpumpfeed pumpp nbias vss vss sg13_hv_nmos w=2.5u l=15u m=1
xpumppdiode pumpp pumpp vdd vdd sg13_hv_pmos w=8u l=3u m=1
xpumppfeed pumpn pbias vdd vdd sg13_hv_pmos w=2.5u l=15u m=1
xpumpndiode pumpn pumpn vss vss sg13_hv_nmos w=8u l=3u m=1
xpumpsource pumpsrc pumpp vdd vdd sg13_hv_pmos w=0.5u l=3u m=1
xpumpsink pumpsnk pumpn vss vss sg13_hv_nmos w=0.5u l=3u m=1
xdnon vctrl dnb pumpsrc vdd sg13_hv_pmos w=0.3u l=4.4u m=1
xdnoff vbuf dn pumpsrc vdd sg13_hv_pmos w=0.3u l=4.4u m=1
xupon vctrl up pumpsnk vss sg13_hv_nmos w=0.3u l=4.4u m=1
xupoff vbuf upb pumpsnk vss sg13_hv_nmos w=0.3u l=4.4u m=1
xdndummy vctrl dn vctrl vdd sg13_hv_pmos w=0.3u l=2.2u m=1
xupdummy vctrl upb vctrl vss sg13_hv_nmos w=0.3u l=2.2u m=1
xaidsource aidsrc pumpp vdd vdd sg13_hv_pmos w=4u l=3u m=1
xaiddn aidmid dnb aidsrc vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xaidfvco pumpsrc fvco aidmid vdd sg13_hv_pmos w=0.3u l=0.45u m=1
xbufplus bufmirror vctrl buftail vss sg13_hv_nmos w=2u l=1u m=1
xbufminus vbuf vbuf buftail vss sg13_hv_nmos w=2u l=1u m=1
xbufdiode bufmirror bufmirror vdd vdd sg13_hv_pmos w=1u l=2u m=1
xbufload vbuf bufmirror vdd vdd sg13_hv_pmos w=1u l=2u m=1
xbuftail buftail nbias vss vss sg13_hv_nmos w=1u l=3u m=1
.ends tunepll_loop

.subckt tunepll vdd vss fref fvco isens ibias itune vctrl
xbias vdd vss vctrl nbias pbias pfast nfast itune tunepll_bias
xvco vdd vss nbias pbias pfast nfast vc fvco up upb dn dnb pbuf nbuf tunepll_vco
xfilter vdd vss nbias pbias isens ibias vbias tunepll_filter
xcaps vc vbias vss tunepll_caps
xloop vdd vss fref fvco nbias pbias pbuf nbuf vctrl up upb dn dnb tunepll_loop
xcloop vctrl vss tunepll_cloop
.ends tunepll

