* cap ratio, primitive library
* ----------------------------------------------------------------------
* caparray.sp   C_vco/C_bias and their coupling at 1 MHz
* ----------------------------------------------------------------------

* array, bottom plates on ground
xarr  cvco cbias vss cvco_cbias
vss   vss 0 0

* top-plate drives
vvco   cvco  0 dc 0 ac 1
vbias  cbias 0 dc 0 ac 0

.control
* C_vco, with C_bias held at 0 V; the current that reaches the held node is the coupling
ac lin 1 1meg 1meg
let c_vco = -imag(i(vvco)) / (2 * pi * 1meg)
let c_couple = imag(i(vbias)) / (2 * pi * 1meg)
set vco_farads = "$&c_vco"
set couple_farads = "$&c_couple"

* C_bias, with C_vco held at 0 V
alter vvco acmag = 0
alter vbias acmag = 1
ac lin 1 1meg 1meg
let c_bias = -imag(i(vbias)) / (2 * pi * 1meg)

let ratio = $vco_farads / c_bias
let coupling_pct = 100 * $couple_farads / c_bias
echo "ratio = $&ratio"
echo "coupling_pct = $&coupling_pct"
.endc
.end
