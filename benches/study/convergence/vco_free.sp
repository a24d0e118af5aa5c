* free-running VCO of TunePLL at a held vctrl
* ----------------------------------------------------------------------
* vco_free.sp   periods a transient completes before ngspice stops
* ----------------------------------------------------------------------

* vctrl held at {vctrl}, the largest step {tmax}, the run {tstop} long; the core's cells
* (cells/tunepll_bias, _vco, _filter and _caps of quarp block tunepll) come before this deck,
* and the kit's corner libraries and an option line before them, as in signoff's header
.param vctrl=0.745 tmax=200n tstop=1m

* supply, the run's step and length for the control, monitor, detector and integrator
vdd     vdd     0  dc 1.2
vtmax   tmaxv   0  dc {tmax}
vtstop  tstopv  0  dc {tstop}
vmon    itune   0  dc 0.6
vsens   sens    0  dc 1.2
fsens   sens isens vsensc 1
vsensc  sensc   0  dc 0
iis     0 sensc dc 1u
vib     ibias   0  dc 0.6

* the core's cells wired as in tunepll, the proportional path's pulses off and vctrl held
vctrl   vctrl   0  dc {vctrl}
xbias   vdd 0 vctrl nbias pbias pfast nfast itune tunepll_bias
xvco    vdd 0 nbias pbias pfast nfast vc fvco 0 vdd 0 vdd tunepll_vco
xfilter vdd 0 nbias pbias isens ibias vbias tunepll_filter
xcaps   vc vbias 0 tunepll_caps

* vc held just below its trip through a bench switch that opens 1 us into the run
vpre    pre     0  dc 0.6
vopen   open    0  dc 1 pwl(0 1 1u 1 1.001u 0)
shold   vc pre open 0 holdswitch
.model  holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e16

.control
set num_threads=1
optran 1 1 1 20u 10m 0
let tm = @vtmax[dc]
let ts = @vtstop[dc]
set tmv = "$&tm"
set tsv = "$&ts"
tran $tmv $tsv 0 $tmv
let now = time[length(time) - 1]
echo "end_s = $&now"
let count = 0
let f = v(fvco)
let k = 1
while k < length(f)
  if f[k - 1] < 0.6
    if f[k] >= 0.6
      let count = count + 1
    end
  end
  let k = k + 1
end
echo "fvco_rises = $&count"
rusage trantime tranpoints
.endc
.end
