* rppd pair ratio, primitive library
* ----------------------------------------------------------------------
* rppd.sp   resistance ratio of the rppd pair
* ----------------------------------------------------------------------

* both resistors across the same 0.6 V, their far ends on ammeters
xres  top ra top rb vss pair_rppd
vtop  top 0 dc 0.6
vra   ra 0 dc 0
vrb   rb 0 dc 0
vss   vss 0 0

.control
op
let ohm_a = 0.6 / i(vra)
let ohm_b = 0.6 / i(vrb)
let ratio_err = 100 * (ohm_a / ohm_b - 1)
echo "ratio_err_pct = $&ratio_err"
echo "pair_rppd_ohm = $&ohm_a"
.endc
.end
