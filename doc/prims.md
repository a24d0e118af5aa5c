# QUARP primitive library

## 1. Cells

The library holds the matched structures that TunePLL is drawn from. The current mirrors copy I_tune, the 15:1 cap_cmim array sets C_vco/C_bias, and a single array of seven units is C_loop. The matched pairs serve as the comparator's input devices and the filter's translinear pair, the rppd pair is a resistor ratio, the guard rings tie the bodies, and the shielded route carries the itune net and C_loop's node. Three more mirrors and two more pairs exercise the generators at their corners (a common-centroid row tied by tap bars without a ring, and the smallest lv and hv devices). The arrays are drawn once more in the shielded style and at the other units of the C_unit study (50, 65 and 80 fF), so that the study's outlines are those of signed-off cells, and two more compact arrays exercise its corners (the smallest unit, and fillers tied through the edge). Every cell is built from source by `make prims` and signed off by `signoff run signoff/prims.toml`.

The cells are listed in the following table. Areas and wiring capacitances are sign-off's figures from the run at commit 5430d1c (2026-12-20).

| Cell | Command | Devices | Area (µm²) | Wiring (fF) |
|------|---------|---------|-----------|-------------|
| mir | `quarp prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap` | sg13_lv_nmos, 5 units and 4 dummies, ptap ring | 352.9 | 14.8 |
| mir_hv | `quarp prim mirror --ratio 1:1 --w 5.0 --l 5.5 --dummies 2 --device hv --type p --ring ntap` | sg13_hv_pmos, 2 units and 4 dummies, ntap ring | 522.2 | 13.4 |
| cvco_cbias | `quarp prim caparray --units 16 --split 15:1 --centroid --style compact --unit-ff 100` | cap_cmim, 16 units of 99.96 fF at MIM spacing, 4 dummy edge strips | 1593.6 | 27.4 |
| mir_cc | `quarp prim mirror --ratio 2:2 --pattern centroid --device hv --ring none` | sg13_hv_nmos, ABBA row, tap bars and a bottom bar | 319.4 | 11.4 |
| mir_pmin | `quarp prim mirror --ratio 1:3 --type p --w 0.15 --l 0.13 --ring none` | sg13_lv_pmos at the kit's minimum size | 106.3 | 4.1 |
| mir_hvmin | `quarp prim mirror --ratio 3:5 --device hv --w 0.3 --l 0.45 --dummies 1` | sg13_hv_nmos at the kit's minimum size | 129.1 | 7.3 |
| pair | `quarp prim pair --device hv --w 2 --l 1 --fingers 4 --dummies 2 --pattern centroid --rows 2 --ring ptap` | sg13_hv_nmos, cross-coupled quad (ABBA over BAAB), 8 dummies, ptap ring | 328.8 | 43.6 |
| pair_p | `quarp prim pair --type p --w 2 --l 1 --fingers 4 --dummies 2 --pattern interdigitated --ring ntap` | sg13_lv_pmos, ABABABAB, 4 dummies, ntap ring | 275.9 | 29.3 |
| pair_rppd | `quarp prim pair --device rppd --w 0.5 --l 10 --fingers 4 --dummies 1 --pattern centroid` | rppd, 4 segments a side in parallel (ABABBABA), 2 dummies, ptap ring | 323.4 | 25.8 |
| ring_ptap | `quarp prim ring --type ptap --w 10 --h 10` | closed ptap ring around a 10 µm × 10 µm box | 122.3 | 0 |
| ring_ntap | `quarp prim ring --type ntap --w 10 --h 10` | closed ntap ring in its own NWell | 135.0 | 1.7 |
| route_test | `quarp prim route --length 20 --layer Metal3 --shield vss --aggressors` | shielded Metal3 route, vdd wires beside the shields and a Metal5 wire across | 48.4 | 24.9 |
| pair_min | `quarp prim pair --w 0.15 --l 0.13 --fingers 1 --dummies 1 --ring ptap` | sg13_lv_nmos at the kit's minimum size, AB | 54.8 | 3.6 |
| pair_hvpmin | `quarp prim pair --device hv --type p --w 0.3 --l 0.4 --fingers 2 --dummies 0 --pattern centroid --rows 2 --ring ntap` | sg13_hv_pmos at the kit's minimum size, AB over BA, no dummies | 96.2 | 14.9 |
| cvco_cbias_shielded | `quarp prim caparray --units 16 --split 15:1 --centroid --style shielded --unit-ff 100` | cap_cmim, 16 units of 99.96 fF and 20 dummies, a wall around every unit | 10,295 | 338.4 |
| cloop | `quarp prim caparray --units 7 --split 7:0 --nets cloop --columns 4 --no-edge --unit-ff 100` | cap_cmim, 7 units of 99.96 fF | 638.6 | 12.4 |
| cap_min | `quarp prim caparray --units 4 --split 3:1 --centroid --style compact --unit-ff 21.4` | cap_cmim, 4 units of 21.41 fF, the smallest the compact style draws | 188.5 | 5.7 |
| cap_fill | `quarp prim caparray --units 7 --split 7:0 --nets cap --style compact --unit-ff 21.4` | cap_cmim, 7 units of 21.41 fF and 2 fillers tied to vss through the edge | 326.0 | 8.8 |
| cvco_cbias_u50, _u65, _u80 | as cvco_cbias, with `--unit-ff` 50, 65 and 80 | cap_cmim, 16 units of 49.99, 65.01 and 80.00 fF, 4 dummy edge strips | 921.7, 1129.0, 1330.8 | 19.0, 21.7, 24.2 |
| cloop_u50, _u65, _u80 | as cloop, with `--unit-ff` 50, 65 and 80 | cap_cmim, 7 units of 49.99, 65.01 and 80.00 fF | 342.7, 432.7, 521.6 | 8.2, 9.5, 10.8 |

## 2. Sign-off

The run of `signoff run signoff/prims.toml` at commit 5430d1c ended in SIGNOFF OPEN. It found no DRC violation in any of the 24 cells with the kit's KLayout deck, extracted each with Magic (parasitics "c"), and met every row at the corners typ, slow and fast on the extracted netlists. Both goals on the arrays' area passed, cvco_cbias at 1593.6 µm² (at most 1600) and cloop at 638.6 µm² (at most 700). LVS matched the 21 cells that hold devices. It refused the three that hold none (ring_ptap, ring_ntap and route_test), because signoff's lvs needs at least one device in the schematic. These items stand open in signoff/pending as tool rows. In their place, `make check-rings` checks the rings and the route (section 6), and the extraction of route_test keeps sig, vss and vdd as three separate nets. All four faults were caught (section 6). Antenna and density rules are not run on these cells.

The margins of the rows are given below, as written by `make report` after that run. The first two rows are locked; the other five are the library's own, and signoff/prims.toml gives the reason for each.

| Row | Limit | Nearest value | Where | Margin |
|---|---|---|---|---|
| mirror_ratio | -2 to 2 % | -0.004506 % | fast temp=85 | 1.995 % |
| cap_ratio | 14.85 to 15.15 | 14.9942 | fast | 0.1442 |
| pair_drain_cap | at most 2 % | 0.289879 % | fast temp=-40 | 1.71 % |
| pair_gate_cap | at most 2 % | 0.0759945 % | slow temp=-40 | 1.924 % |
| rppd_ratio | -1 to 1 % | 4.44089e-14 % | typ temp=27 | 1 % |
| coupling | at most 10 aF | 4.40531e-20 aF | typ temp=-40 | 10 aF |
| cap_coupling | at most 1 % | 0.484871 % | fast temp=-40 | 0.5151 % |

The mirror bench (benches/mirror.sp) drives the input with 100 nA and holds every output drain at its diode's voltage, as the row asks. The units are identical PCells with the same orientation, so the systematic error left after extraction is below 0.005 %. The row holds every drawn mirror, the three corner cells included.

## 3. The cap arrays

The arrays come in two styles. TunePLL uses the compact style, which stacks over the block's devices, and the shielded style stays in the library for a capacitor ratio that must hold apart from any wiring.

### 3.1 Compact style

The units are square cap_cmim plates at the kit's MIM spacing (Mim.b, 0.6 µm) on one Metal5 bottom plate on vss. A strip of dummy MIM, tied to vss at the four corners, runs one MIM space outside the core on every side, so that every unit sees MIM at the same distance on all four sides. Nothing is drawn below Metal5, so the array can sit over transistors, and its bottom plate shields them from the top plates.

Each unit carries one TopMetal1 strip of the minimum width down its middle, over a column of Vmim cuts. The strips of a net are joined where two units of that net touch, by carrying the strip across the gap or by a bar at mid-height between two strips. The columns are joined first and then the rows from the top, so that every net is one piece with as little wiring as that needs. The strips end 1.04 µm inside their MIM (TM1.b less Mim.e), so a strip keeps the TopMetal1 space to a foreign strip or tie across any gap. A strip must be as long as its width, so the compact style needs units of 3.72 µm or more (21.4 fF), and the cell cap_min is drawn at that unit. Units with full top plates would face each other across thick TopMetal1, and the C_bias unit, surrounded by C_vco units, would couple to them by 1.16 % to 1.41 % of C_bias (the wide_plates fault of the run at 38774d0). The strips cut that to 0.44 fF. The pins are labels on the strip of each net's unit nearest the centre, where TunePLL reaches them from TopMetal2.

C_bias takes one of the four centre units of the 4 × 4 core. The C_vco units are joined by 14 links, and C_bias by none, so the wiring per unit is nearly equal without any balancing. In the run at 38774d0 the ratio reads 14.994 at typ, slow and fast, and the coupling between the two nets is 0.44 % of C_bias at typ and 0.48 % at fast, against the row's 1 %. A split whose units of one net do not touch (8:8 in centroid placement puts C_vco in the two outer columns) cannot be joined on TopMetal1 alone, and the compact style refuses it. The split 12:4 is balanced to +0.10 % by the plan's estimate.

The plan estimates each net's wiring from Magic's TopMetal1 coefficients. Magic holds a MIM in place of Metal5, so TopMetal1 over a MIM counts to substrate, and the estimate follows it. The estimate and Magic's extraction are recorded in tests/cases/caparray_compact_extracted.txt (written by `make caparray-wiring` from the sign-off netlists) and given below for the units of the C_unit study.

| Cell | Unit | C_vco wiring, hand / Magic (fF) | C_bias wiring, hand / Magic (fF) | Coupling, hand / Magic (fF) |
|------|------|------|------|------|
| cvco_cbias | 99.96 fF | 10.68 / 9.41 | 0.307 / 0.251 | 0.440 / 0.440 |
| cvco_cbias_u80 | 80.00 fF | 9.62 / 8.50 | 0.260 / 0.212 | 0.432 / 0.432 |
| cvco_cbias_u65 | 65.01 fF | 8.78 / 7.79 | 0.224 / 0.183 | 0.423 / 0.424 |
| cvco_cbias_u50 | 49.99 fF | 7.88 / 7.03 | 0.187 / 0.154 | 0.411 / 0.411 |

The estimate reads 12 % to 23 % above Magic on the wiring to ground and matches the coupling. tests/test_caparray.py holds it to Magic within 25 % and the coupling within 0.05 fF.

C_loop is a single capacitor of seven units (`--split 7:0 --nets cloop`). Its value sets the integral gain but needs no match to another capacitor, so it is drawn without the dummy edge (`--no-edge`), as two rows of four with one place left empty (`--columns 4`). With the edge a filler unit would take that place, tied to vss through the edge strip.

### 3.2 Shielded style

C_bias sits at one of the four centre units of the 4 × 4 core, and a ring of dummies, top and bottom plates on vss, surrounds the core. Every plate lies one TopMetal1 space inside a grounded TopMetal1 wall, so that each unit sees the same surroundings and the two top plates never face each other. The C_vco units reach four buses that run the full height of the array into a shielded collector at the top edge, where the cvco pin is. C_bias runs straight down to the cbias pin at the bottom edge.

The ratio is set by the node capacitances, routing included. One femtofarad of unmatched wiring on C_bias moves the ratio by 1 %, the whole tolerance, so the wiring is balanced per unit instead of being kept small. The plan widens the C_vco buses until both nets carry the same wiring per unit by its estimate. With every bus at the minimum width of 1.64 µm the array would read 14.70 and fail the row. A trimmed C_bias unit was rejected, because the cap corners move the MIM and not the wiring, which would shift the ratio by about ±0.23 % at slow and fast.

The hand estimate and Magic's extraction of the same layouts are given below. Both are recorded in tests/cases/caparray_extracted.txt with the runs that made them, and tests/test_caparray.py holds the estimate to them within 3 %.

| Layout | C_vco wiring, hand / Magic (fF) | C_bias wiring, hand / Magic (fF) | Ratio at typ |
|--------|------------------|------------------|--------------|
| balanced, as built | 222.6 / 217.9 | 14.84 / 14.53 | 14.9998 |
| every bus 1.64 µm | 188.6 / 183.8 | 14.84 / 14.53 | 14.70 |

The shielded array takes 118.5 µm × 86.9 µm, and MIM covers only about a quarter of it. Splits other than 15:1 cannot always be balanced within the widest bus: the plan's estimate puts 8:8 at +4.2 % and 12:4 at +1.5 %. The command then prints a warning, and the item stands open as quarp:miss:caparray_split_balance.

## 4. Pairs

A pair is a row of unit devices with dummies at both ends. In the interdigitated pattern the units alternate (ABAB), and in the centroid pattern each row is its own mirror image (ABBA). The cross-coupled quad puts half of each device in each of two rows, with A and B exchanged in the upper row (ABBA over BAAB), so that both devices share one centroid in x and in y. The upper row is drawn as the mirror image of the lower one, and both face one channel of tracks between them.

Every row faces its own four tracks, in the order rail, a, b, rail, counted outward from the row. The gates run on Metal1 tracks and the drains on Metal3 tracks, so each a or b track lies between one rail track and the other net's track. Every gate poly runs up through both gate tracks and is contacted on its own, and every drain riser runs through both drain tracks and is cut to its own, so the two sides carry the same length of wiring past the same neighbours. In the quad, vertical straps at the two ends of the channel join the two tracks of each net, Metal2 for the gates and Metal4 for the drains, and two Metal4 straps join the source buses of the two rows. The rail tracks and the dummies' bars run out to the ring.

The rppd pair is built the same way from the kit's rppd PCell. The segments of each resistor are joined in parallel, the upper ends to Metal3 tracks above the row (a1, b1) and the lower ends to tracks below it (a2, b2).

The bench benches/pair.sp measures every node capacitance by .ac at 1 MHz, with gates and drains at 0.6 V and the sources on their rail. The figures at typ, 27 °C, from the run at commit fba56b4, are given in the following table. The two rows hold at every corner and temperature (section 2).

| Cell | C(da) (fF) | C(ga) (fF) | Drain difference | Gate difference |
|------|-----------|-----------|------------------|-----------------|
| pair, hv nMOS quad | 16.59 | 31.24 | 0.144 % | 0.063 % |
| pair_p, lv pMOS interdigitated | 12.47 | 74.26 | 0.287 % | 0.037 % |

The rppd pair (benches/rppd.sp) measures 1.305 kΩ a side at typ, 27 °C, near a quarter of the 5.278 kΩ that the kit's PCell states for one segment (1.320 kΩ). Its two sides agree to the simulator's precision at every corner, because the segments are identical PCells and Magic extracts them identically. The ratio row therefore guards the drawing (a segment joined to the wrong side, a missing segment), and the spread of the ratio is left to the kit's mismatch model.

## 5. Rings and the shielded route

A guard ring is a closed Activ and Metal1 frame, 0.5 µm wide, under pSD for ptap or in its own NWell for ntap. Its contacts run at one even pitch along the bottom and top sides through the corners, and the side columns fill the space between them at no less than the kit's contact spacing. So no stretch of the ring has room for a missing contact. The mirror and the pair draw their rings with the same code, around the dummies and every bus. Drawn with `--ring none`, they get tap bars at the two ends of the row instead. The kit's latch-up rules (LU.b for N+ Activ and a ptap, LU.a for P+ Activ and an ntap, 20 µm each) speak of every part of the Activ, so the generator grows the taps by that distance, with octagonal corners, and judges whatever Activ is left outside them. Where the end bars leave a part beyond it, the mirror joins them with a bar along the bottom of the row, under the rail, and the pair refuses the row with a message. A ring whose middle lies beyond the distance from all four sides is refused too. mir_cc, a row of eight 4.68 µm units, is such a mirror: from end bars whose inner edges lie 44.2 µm apart, the middle 4.2 µm of the row lay beyond the distance, and its bottom bar now lies 1.7 µm below every unit. The kit's own deck, which `signoff run` runs, flags an Activ polygon only when no part of it comes within the distance, so the cell without its bottom bar passed there; the generator's check of every part is the project's own. The bottom bar leaves mir_cc's outline and wiring as they were: `signoff run signoff/prims.toml` at f28138d (2026-12-24) gives 319.4 µm² and 11.4 fF, the table's figures. The smallest ring hole follows the enclosed-area rules of Activ and, for ptap, of the pSD frame (Act.e and pSD.l), which a 0.21 µm hole breaks.

The shielded route draws the signal at the layer's minimum width between shield wires at the minimum space, and covers wires and signal with planes on the metals below and above. Each shield wire is tied to both planes by cuts at most 5 µm apart, and the signal leaves the shield only at its two ends. The test cell route_test adds vdd wires at the minimum space outside both shield wires, and a Metal5 wire across the upper plane.

The route bench (benches/route.sp) prints the following figures at every corner and temperature of the run at commit fba56b4. The extraction is the same at every corner, so the figures are too.

| Figure | Value |
|--------|-------|
| coupling from the vdd aggressors into the signal | below 1e-19 aF (Magic extracts no capacitance between them) |
| the signal's own capacitance per µm of shielded span | 509.7 aF/µm |

The signal's own capacitance is the plan's "about 0.5 fF/µm" (design review R14). 10 µm of such a route on V_bias would take 5.1 fF, 85 % of the 6 % line at C_bias = 100 fF, which is why V_bias and C_vco are kept short and unshielded.

## 6. Ring and shield check

`make check-rings` runs quarp/checks on every built primitive with its plan. For a ringed cell it finds the devices in the layout (gates over Activ, rppd bodies) and fails unless they all lie inside one closed ring of the right type (ptap around nMOS and rppd, ntap in NWell around pMOS) whose Metal1 closes too, with contacts on every side and no gap between neighbouring contacts of Cnt_a + 2·Cnt_b (0.52 µm) or more. For a shielded route it fails unless shield wires run unbroken on both sides over the whole span, planes cover the span and the shields' width above and below, a cut ties each wire to each plane, and no cut lands on the signal. A missing or unreadable layout or plan fails too. tests/test_checks.py holds the cases, drawn apart from the generators.

The faults are planted as patches on a copy of the project, which is then rebuilt. In the run at commit 5430d1c every fault was caught, as listed below.

| Fault | Patch | Caught by |
|-------|-------|-----------|
| no_guard_ring | tests/faults/no_guard_ring.patch: the mirror is drawn without its ring | `make check-rings` ("no closed ptap ring" on mir and mir_hvmin, "no closed ntap ring" on mir_hv) |
| no_shield | tests/faults/no_shield.patch: the route is drawn without its lower shield wire | `make check-rings` ("no lower shield wire on Metal3 runs unbroken") |
| no_shield_coupling | the same patch | the coupling row of route_test (1068.6 aF, against at most 10 aF) |
| wide_plates | tests/faults/wide_plates.patch: the compact array's units get TopMetal1 plates over their whole MIM | the cap_coupling row (1.16 % to 1.41 % of C_bias, against at most 1 %) |

## 7. Mismatch

Mismatch is no row of the primitive library, but it sets TunePLL's budget for the I_tune copies (3 %) and for C_vco/C_bias (0.5 %). The ratio of f_c to f_tune carries the ratio of two copies of one master, so the figure to hold is the spread of a 1:1 mirror of the copy devices. The spreads below were run by `make prims-mc` (signoff sim, 40 fixed-seed samples at typ, 27 °C, extracted netlists) at commit 38774d0, and recorded in tests/cases/prims_mismatch.txt. The array is the compact one of 100 fF units. The mirror and pair figures equal those of the run at commit 514e226.

| Cell | 1σ at 100 nA | 1σ at 100 pA | Hand value |
|------|-------------|-------------|------------|
| mir, lv nMOS 1:4, 4 µm² units | 5.09 % | 7.05 % | |
| mir_hv, hv pMOS 1:1, 27.5 µm² units | 1.38 % | 2.23 % | 2.6 % to 3.2 % at 100 pA (n = 1.82 to 1.49) |
| mir_cc, hv nMOS 2:2, 4 µm² units | 5.29 % | 8.38 % | |
| cvco_cbias, C_vco/C_bias | 0.133 % | | 0.127 % |

The hand values come from the kit's mismatch models. For sg13_hv_pmos, σ(V_T) = 4.5 mV·µm/√(WL), and a pair in weak inversion spreads by √2·σ(V_T)/(n·U_t). For cap_cmim, σ(C)/C = 1 %·µm divided by the unit's side, and the split adds a factor √(1 + 1/15). tests/test_mismatch.py holds the recorded spreads to them within the 35 % that a 40-sample σ allows.

The offset of a pair is the difference in V_GS of its two sides, each diode-connected and carrying 100 nA (benches/pair.sp). Both pairs are then in weak inversion, where the offset is the threshold difference, and the kit's β spread adds less than 0.1 mV. The figures of the same run are given in the following table.

| Cell | Gate area a side | 1σ of offset | Hand value √2·σ(V_T) |
|------|------------------|--------------|----------------------|
| pair, hv nMOS quad | 4 × 2 µm × 1 µm | 3.25 mV | 3.50 mV (σ(V_T) = 7 mV·µm/√(WL)) |
| pair_p, lv pMOS | 4 × 2 µm × 1 µm | 1.09 mV | 1.10 mV (σ(V_T) = 2.2 mV·µm/√(WL)) |

tests/test_mismatch.py holds both to the hand value as it does the mirror. The capacitance rows of section 2 are systematic. Under mismatch the gate capacitance difference of the quad spreads to 2.40 % in the worst of the 40 samples (1σ 0.47 %), because a threshold shift moves the inversion charge at the bench's 0.6 V gate bias. The drain difference stays between 0.12 % and 0.38 % in both pairs.

mir_hv was first drawn with 1 µm × 4 µm units, which spread by 6.68 % at 100 pA in a run of `make prims-mc` at commit dae2417. The 3 % allowance needs about 27 µm² of gate for each copy device, so the cell now has 5 µm × 5.5 µm units, and its 2.23 % sits below the allowance. The array's 0.13 % leaves the 0.5 % allowance of C_vco/C_bias with room.
