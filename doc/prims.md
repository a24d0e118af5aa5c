# QUARP primitive library, first cells

## 1. Cells

The first cells of the library are the two matched structures that set TunePLL's f_c/f_tune: the current mirrors that copy I_tune and the 15:1 cap_cmim array that sets C_vco/C_bias. Three more mirrors exercise the generator at its corners (a common-centroid row with tap bars, and the smallest lv and hv devices). Every cell is built from source by `make prims` and signed off by `signoff run signoff/prims.toml`.

The cells are listed in the following table. Areas and wiring capacitances are sign-off's figures from the run at commit 6f12cf2 (2026-12-20).

| Cell | Command | Devices | Area (µm²) | Wiring (fF) |
|------|---------|---------|-----------|-------------|
| mir | `quarp prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap` | sg13_lv_nmos, 5 units and 4 dummies, ptap ring | 352.9 | 14.8 |
| mir_hv | `quarp prim mirror --ratio 1:1 --w 5.0 --l 5.5 --dummies 2 --device hv --type p --ring ntap` | sg13_hv_pmos, 2 units and 4 dummies, ntap ring | 522.2 | 13.4 |
| cvco_cbias | `quarp prim caparray --units 16 --split 15:1 --centroid` | cap_cmim, 16 units of 99.96 fF and 20 dummies | 10,295 | 338.4 |
| mir_cc | `quarp prim mirror --ratio 2:2 --pattern centroid --device hv --ring none` | sg13_hv_nmos, ABBA row, tap bars | 319.4 | 11.4 |
| mir_pmin | `quarp prim mirror --ratio 1:3 --type p --w 0.15 --l 0.13 --ring none` | sg13_lv_pmos at the kit's minimum size | 106.3 | 4.1 |
| mir_hvmin | `quarp prim mirror --ratio 3:5 --device hv --w 0.3 --l 0.45 --dummies 1` | sg13_hv_nmos at the kit's minimum size | 129.1 | 7.3 |

## 2. Sign-off

The run of `signoff run signoff/prims.toml` at commit 6f12cf2 ended in SIGNOFF PASS. It found no DRC violation in any of the six cells with the kit's KLayout deck, matched every cell in LVS with device sizes, extracted each with Magic (parasitics "c") and met both locked rows at the corners typ, slow and fast on the extracted netlists. Antenna and density rules are not run on these cells, and no LEF or fault is listed for them yet.

The margins of the two rows are given below, as written by `make report` after that run.

| Row | Limit | Nearest value | Where | Margin |
|---|---|---|---|---|
| mirror_ratio | -2 to 2 % | -0.004506 % | fast temp=85 | 1.995 % |
| cap_ratio | 14.85 to 15.15 | 14.9997 | fast | 0.1497 |

The mirror bench (benches/mirror.sp) drives the input with 100 nA and holds every output drain at its diode's voltage, as the row asks. The units are identical PCells with the same orientation, so the systematic error left after extraction is below 0.005 %. The row holds every drawn mirror, the three corner cells included.

## 3. The cap array

C_bias sits at one of the four centre units of the 4 × 4 core, and a ring of dummies, top and bottom plates on vss, surrounds the core. Every plate lies one TopMetal1 space inside a grounded TopMetal1 wall, so that each unit sees the same surroundings and the two top plates never face each other. The C_vco units reach four buses that run the full height of the array into a shielded collector at the top edge, where the cvco pin is. C_bias runs straight down to the cbias pin at the bottom edge.

The ratio is set by the node capacitances, routing included. One femtofarad of unmatched wiring on C_bias moves the ratio by 1 %, the whole tolerance, so the wiring is balanced per unit instead of being kept small. The plan estimates each net's wiring from Magic's TopMetal1 coefficients (area, fringe and sidewall) and widens the C_vco buses until both nets carry the same wiring per unit. With every bus at the minimum width of 1.64 µm the array would read 14.70 and fail the row. The balance is set by 3.435 µm C_vco buses. A trimmed C_bias unit was rejected, because the cap corners move the MIM and not the wiring, which would shift the ratio by about ±0.23 % at slow and fast.

The hand estimate and Magic's extraction of the same layouts are given below. Both are recorded in tests/cases/caparray_extracted.txt with the runs that made them, and tests/test_caparray.py holds the estimate to them.

| Layout | C_vco wiring, hand / Magic (fF) | C_bias wiring, hand / Magic (fF) | Ratio at typ |
|--------|------------------|------------------|--------------|
| balanced, as built | 217.35 / 217.90 | 14.49 / 14.53 | 14.9998 |
| every bus 1.64 µm | 183.27 / 183.82 | 14.49 / 14.53 | 14.70 |

The array takes 118.5 µm × 86.9 µm, and MIM covers only about a quarter of it. TunePLL's area budget gives C_vco and C_bias 1600 µm², so the block needs a denser array or a smaller unit. That item stands open in signoff/pending (quarp:cell:caparray_area). Splits other than 15:1 are drawn too, but their routing cannot always be balanced within the widest bus: the plan's estimate puts 8:8 at +4.2 % and 12:4 at +1.5 %. The command then prints a warning, and the item stands open as quarp:miss:caparray_split_balance.

## 4. Mismatch

Mismatch is no row of the primitive library, but it sets TunePLL's budget for the I_tune copies (3 %) and for C_vco/C_bias (0.5 %). The ratio of f_c to f_tune carries the ratio of two copies of one master, so the figure to hold is the spread of a 1:1 mirror of the copy devices. The spreads below were run by `make prims-mc` (signoff sim, 40 fixed-seed samples at typ, 27 °C, extracted netlists) at commit 6f12cf2, and recorded in tests/cases/prims_mismatch.txt.

| Cell | 1σ at 100 nA | 1σ at 100 pA | Hand value |
|------|-------------|-------------|------------|
| mir, lv nMOS 1:4, 4 µm² units | 5.09 % | 7.05 % | |
| mir_hv, hv pMOS 1:1, 27.5 µm² units | 1.38 % | 2.23 % | 2.6 % to 3.2 % at 100 pA (n = 1.82 to 1.49) |
| mir_cc, hv nMOS 2:2, 4 µm² units | 5.29 % | 8.38 % | |
| cvco_cbias, C_vco/C_bias | 0.129 % | | 0.127 % |

The hand values come from the kit's mismatch models. For sg13_hv_pmos, σ(V_T) = 4.5 mV·µm/√(WL), and a pair in weak inversion spreads by √2·σ(V_T)/(n·U_t). For cap_cmim, σ(C)/C = 1 %·µm divided by the unit's side, and the split adds a factor √(1 + 1/15). tests/test_mismatch.py holds the recorded spreads to them within the 35 % that a 40-sample σ allows.

mir_hv was first drawn with 1 µm × 4 µm units, which spread by 6.68 % at 100 pA in a run of `make prims-mc` at commit dae2417. The 3 % allowance needs about 27 µm² of gate for each copy device, so the cell now has 5 µm × 5.5 µm units, and its 2.23 % sits below the allowance. The array's 0.13 % leaves the 0.5 % allowance of C_vco/C_bias with room.
