* pair balance and offset, primitive library
* ----------------------------------------------------------------------
* pair.sp   drain and gate capacitance balance, offset at equal currents
* ----------------------------------------------------------------------

* supply and the current of each offset half
.param ibias=100n
vdd  vdd 0 {vdd}
vss  vss 0 0

* hv nMOS quad, sources on ground, gates and drains at mid-supply
xpn   nda ndb nga ngb vss vss pair
vnda  nda 0 dc 0.6 ac 1
vndb  ndb 0 dc 0.6 ac 0
vnga  nga 0 dc 0.6 ac 0
vngb  ngb 0 dc 0.6 ac 0

* lv pMOS pair, sources on the supply
xpp   pda pdb pga pgb vdd vdd pair_p
vpda  pda 0 dc 0.6 ac 1
vpdb  pdb 0 dc 0.6 ac 0
vpga  pga 0 dc 0.6 ac 0
vpgb  pgb 0 dc 0.6 ac 0

* offset: each half diode-connected at the same current
xon   noa nob noa nob vss vss pair
inoa  vdd noa dc {ibias}
inob  vdd nob dc {ibias}
xop   poa pob poa pob vdd vdd pair_p
ipoa  poa 0 dc {ibias}
ipob  pob 0 dc {ibias}

.control
op
let offset_n = 1000 * (v(noa) - v(nob))
let offset_p = 1000 * (v(pob) - v(poa))
echo "pair_offset_mv = $&offset_n"
echo "pair_p_offset_mv = $&offset_p"

* node capacitances, one terminal driven at a time
ac lin 1 1meg 1meg
let cda_n = -imag(i(vnda)) / (2 * pi * 1meg)
let cda_p = -imag(i(vpda)) / (2 * pi * 1meg)
set cda_n = "$&cda_n"
set cda_p = "$&cda_p"

alter vnda acmag = 0
alter vpda acmag = 0
alter vndb acmag = 1
alter vpdb acmag = 1
ac lin 1 1meg 1meg
let cdb_n = -imag(i(vndb)) / (2 * pi * 1meg)
let cdb_p = -imag(i(vpdb)) / (2 * pi * 1meg)
set cdb_n = "$&cdb_n"
set cdb_p = "$&cdb_p"

alter vndb acmag = 0
alter vpdb acmag = 0
alter vnga acmag = 1
alter vpga acmag = 1
ac lin 1 1meg 1meg
let cga_n = -imag(i(vnga)) / (2 * pi * 1meg)
let cga_p = -imag(i(vpga)) / (2 * pi * 1meg)
set cga_n = "$&cga_n"
set cga_p = "$&cga_p"

alter vnga acmag = 0
alter vpga acmag = 0
alter vngb acmag = 1
alter vpgb acmag = 1
ac lin 1 1meg 1meg
let cgb_n = -imag(i(vngb)) / (2 * pi * 1meg)
let cgb_p = -imag(i(vpgb)) / (2 * pi * 1meg)

* differences against the a side
let drain_n = 100 * abs($cdb_n - $cda_n) / $cda_n
let drain_p = 100 * abs($cdb_p - $cda_p) / $cda_p
let gate_n = 100 * abs(cgb_n - $cga_n) / $cga_n
let gate_p = 100 * abs(cgb_p - $cga_p) / $cga_p
echo "drain_diff_pct = $&drain_n"
echo "drain_diff_pct = $&drain_p"
echo "gate_diff_pct = $&gate_n"
echo "gate_diff_pct = $&gate_p"

* the same figures by cell, with the a-side capacitances in fF
let fda_n = 1e15 * $cda_n
let fga_n = 1e15 * $cga_n
let fda_p = 1e15 * $cda_p
let fga_p = 1e15 * $cga_p
echo "pair_cda_ff = $&fda_n"
echo "pair_cga_ff = $&fga_n"
echo "pair_drain_diff_pct = $&drain_n"
echo "pair_gate_diff_pct = $&gate_n"
echo "pair_p_cda_ff = $&fda_p"
echo "pair_p_cga_ff = $&fga_p"
echo "pair_p_drain_diff_pct = $&drain_p"
echo "pair_p_gate_diff_pct = $&gate_p"
.endc
.end
