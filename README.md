# QUARP

QUARP is a Python library of layout primitives for the IHP SG13G2 process at 1.2 V, and the home of TunePLL, the in-pixel tuning loop of an event-based infrared pixel. Each primitive is a generator that writes a schematic netlist and a layout from the same parameters, built apart so that LVS compares two independent views. This release holds the two matched cells that set TunePLL's filter corner (the current mirror and the common-centroid cap_cmim array, in a compact style that fits TunePLL and a shielded one), the loop capacitor C_loop, the study that chose their unit capacitance, the matched MOS and rppd pairs, the guard rings and the shielded route, the project's own ring and shield check, and the hand analysis of the loop. Of TunePLL, the core is built on schematic: the bias with the V-to-I, the relaxation VCO with its hysteretic comparator, the log-domain filter and the capacitor arrays, measured open loop at every corner. Its phase detector, charge pump and C_loop are built on schematic too, and the closed loop runs by hand in the lock bench; its layout is not drawn yet.

## 1. Set-up and use

On a fresh machine two commands do all the set-up.

```
make tunepll  # venvs, every primitive into build/prims, the TunePLL schematic into build/tunepll
make ci       # set-up, builds, unit tests, signoff run of every configuration, open items
```

The primitives are also built one at a time, from the command line or from Python.

```
quarp prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap -o build/mir.gds
quarp prim mirror --ratio 1:1 --w 5.0 --l 5.5 --device hv --type p --ring ntap -o build/mir_hv.gds
quarp prim caparray --units 16 --split 15:1 --centroid --style compact -o build/cvco_cbias.gds
quarp prim caparray --units 7 --split 7:0 --nets cloop --columns 4 --no-edge -o build/cloop.gds
quarp prim pair --w 2 --l 1 --fingers 4 --dummies 2 --pattern centroid --ring ptap -o build/pair.gds
quarp prim pair --device rppd --w 0.5 --l 10 --fingers 4 --dummies 1 -o build/pair_rppd.gds
quarp prim ring --type ptap --w 10 --h 10 -o build/ring.gds
quarp prim route --length 20 --layer Metal3 --shield vss -o build/route.gds
```

```python
from quarp.api import mirror, caparray, pair, ring, route
mirror("build/mir.gds", ratio="1:4", w=1.0, l=4.0, dummies=2, ring="ptap")
caparray("build/cvco_cbias.gds", units=16, split="15:1", centroid=True, unit_ff=100, style="compact")
pair("build/pair.gds", w=2, l=1, fingers=4, dummies=2, device="hv", pattern="centroid", rows=2, ring="ptap")
ring("build/ring.gds", type="ntap", w=10, h=10)
route("build/route.gds", length=20, layer="Metal3", shield="vss")
```

Each call writes CELL.gds, CELL.spice and the plan CELL.json into the output folder, and the cell takes its name from the GDS file. A request that the generators refuse (a ratio such as 1:0, a size under the kit's minimum, an unknown device family or kit) ends with a message and a non-zero exit, and leaves no file behind.

The options of the mirror are listed in the following table.

| Option | Values | Default |
|--------|--------|---------|
| --ratio | input to output units, A:B | 1:4 |
| --w, --l | unit width and length in µm | 1.0, 4.0 |
| --dummies | dummy units at each end of the row | 2 |
| --device | lv (sg13_lv) or hv (sg13_hv) | lv |
| --type | n or p | n |
| --pattern | interdigitated or centroid | interdigitated |
| --ring | ptap (nMOS), ntap (pMOS) or none (tap bars at the row's ends; a long mirror row gets a bar along its bottom too) | ptap |
| --schematic | auto, hdl21 or spice | auto |

The pair takes the options of the mirror (--w, --l, --dummies, --device, --type, --pattern, --ring, --schematic) and those in the following table. Its ports are da, db, ga, gb and s, with the ring's net (vss or vdd), or a1, a2, b1 and b2 (the two ends of each resistor) and vss for rppd. The interdigitated pattern is ABAB in one row, the centroid pattern ABBA in one row, and two rows make the cross-coupled quad (ABBA over BAAB). Every row has its dummies at both ends, and the a and b buses run the same length between the same neighbours (a rail track on one side, the other net's track on the other).

| Option | Values | Default |
|--------|--------|---------|
| --device | lv, hv or rppd (unit segments of the kit's rppd, in parallel) | lv |
| --fingers | unit devices of each side (even for a centroid) | 4 |
| --rows | 1, or 2 for the cross-coupled quad (centroid, MOS only) | 1 |

The cap array's options are listed in the following table. Its ports are the two capacitors' nets and vss, the common bottom plate. The compact style puts the units at the kit's MIM spacing on one Metal5 plate, with dummy MIM strips around the core and one TopMetal1 strip on each unit, and draws nothing below Metal5, so that it can sit over the block's devices. Its pins are on the strips of the units nearest the centre. The shielded style surrounds every unit with a grounded TopMetal1 wall and a ring of dummy units, and widens its buses until both nets carry the same wiring per unit. A split whose units of one net do not touch cannot be joined in the compact style and is refused. A style other than these two, a split with a side of 0 where two nets are named, and a unit too large for the outline that its style allows (50 µm for compact, 200 µm for shielded) are refused too.

| Option | Values | Default |
|--------|--------|---------|
| --units | active units, 2 to 64 | 16 |
| --split | units of the two capacitors, A:B; one side may be 0 for a single capacitor | 15:1 |
| --centroid, --no-centroid | the smaller capacitor from the centre and fillers from the corners, in mirrored pairs | centroid |
| --unit-ff | unit capacitance in fF | 100 |
| --style | compact or shielded | compact |
| --nets | the capacitors' nets, A,B, or one name for a split with a side of 0 | cvco,cbias |
| --columns | core columns of the compact style | near-square |
| --edge, --no-edge | dummy MIM strips around the compact core | edge |

The ring takes --type ptap or ntap (an ntap ring sits in its own NWell) and the inner box --w and --h in µm. Its contacts run at one even pitch along every side and through the corners, and the mirror and the pair draw their rings with the same code. The route takes --length (the shielded span in µm), --layer (the signal metal, Metal2 to TopMetal1), --shield (vss or vdd) and --width (the layer's minimum). It draws shield wires beside the signal at the minimum space and shield planes on the metals below and above, tied by cuts at most 5 µm apart and open only at the signal's two ends. The option --aggressors adds the vdd wires of the coupling test cell. A shielded route loads its signal heavily (the measured capacitance per µm is given in "QUARP primitive library", section 5), so TunePLL shields only the itune net and C_loop's node.

`make cunit` simulates the switch off currents and the V_bias device capacitances of the C_unit study with the kit's models, records them in tests/cases, and prints the study's tables. `make caparray-wiring` records Magic's wiring on the compact arrays from the netlists of the last sign-off run. Both name the commit they ran at, and "QUARP C_unit study" gives the figures and the choice.

`make render` writes a picture of each built primitive to build/render, drawn with the kit's layer colours. `make check-rings` runs the project's own layout check on every built primitive. It fails unless each device of a ringed cell lies inside one closed ring of the right type (ptap around nMOS and rppd, ntap in NWell around pMOS), contacted on every side with no gap that would hold another contact, and unless each shielded route has unbroken shield wires on both sides, planes above and below along its whole span, ties from each wire to each plane and no cut on the signal. A missing or unreadable layout or plan fails too.

## 2. TunePLL core

The core's schematic is written from the block's parameters, by Hdl21 with ihp-hdl21 where its venv is set up and by the plain SPICE writer otherwise. Both give the same devices, which a test holds.

```
quarp block tunepll --fref 20kHz --X 1 --Y 2 --cratio 15 --unit-ff 100 -o build/tunepll
```

```python
from quarp.tunepll import TunePLL
TunePLL(fref="20kHz", X=1, Y=2, cratio=15).netlist("build/tunepll")
```

The call writes tunepll.spice (every subcircuit of the block: the core, the phase detector with the charge pump, and C_loop), tunepll.json (the plan) and cells/CELL.spice (one subcircuit each, which sign-off reads). X and Y set the comparator's threshold units, 1 + 1/X always on and Y - 1/X more while the ramp rises, and cratio the number of C_vco units, so each of these must come out as a whole number of units. X or Y at or below 0, a ratio at or below 1, a parameter set without hysteresis and an fref that is not a positive frequency are refused. An fref outside 2 kHz to 50 kHz is built with a warning. `.layout()` and `.views()` are refused until the block has them.

`signoff run signoff/tunepll.toml` runs the open-loop benches and the pump bench on the schematic. Each open-loop bench forces I_tune into the master of the copies at 2·V_thvco·C_vco·f_ref, with V_thvco taken from its own DC sweep of the comparator at that corner and temperature. The benches are listed in the following table.

| Bench | Deck | Prints |
|-------|------|--------|
| comparator | benches/comparator.sp | V_thvco from a DC sweep of vc in both directions, and its error against n_t·U_t·ln((1+Y)/(1+1/X)) |
| vco | benches/vco.sp | f_vco at the forced I_tune and at a decade beyond, the comparator's delay as the shortfall of f_vco, fvco's extra edges over six periods, and the comparator and logic's supply current in units of I_tune |
| filter | benches/filter.sp | f_c by .ac and by a +2 % step of I_sens, and its error against I_tune/(2π·n·U_t·C_bias) |
| openloop | benches/openloop.sp | f_c/f_vco by .ac and by the step, the supply current, the signed systematic terms (the load on vc and on V_bias, the comparator's lengthening of the period, the slope-factor ratio) and the run time per cycle |
| vtoi | benches/vtoi.sp | the cold-start current with vctrl at 0 V, the vctrl of the locked currents and the slope factor n_i |
| pump | benches/pump.sp | with vctrl held at its locked value and the pump's switches driven by the bench: UP's and DN's currents and their ratio, the charge of an UP, a DN and a reset pulse, the switches' own charge, and the pump buffer's offset from vctrl; then, with the hold released on C_loop, K_I from one DN pulse (ki_step) beside n_i and the capacitances of its hand value |

The closed loop's lock bench, benches/lock.sp, starts the block from cold and prints lock_cycles, phase_offset_pct, fc_ratio, fc_ratio_ac, idd_ua, ripple_pct, ftune_hz and its own CPU time. One run costs 5 min to 10 min of CPU at typ, 27 °C ("QUARP TunePLL core", sections 9.4 and 9.7), so it is not part of `signoff run`; it runs by hand through signoff/tunepll_loop.toml:

```
make tunepll-lock LOCK_CORNERS=typ LOCK_TEMPS=27 LOCK_FREFS=2e3,50e3   # into build/tunepll_lock.txt
.venv/bin/python -m quarp.tunepll.lockplot "2 kHz=RUN.LOG" "50 kHz=RUN.LOG" -o lock.png
```

`make tunepll-corners` runs every bench with `signoff sim` at every corner, temperature and reference (2, 10 and 50 kHz), and `python -m quarp.tunepll.report build/signoff/tunepll.sim.BENCH/spec BENCH --columns ...` prints a bench's points as a table. `make tunepll-record` records the comparator, vco, filter, openloop and pump benches at typ, 27 °C and 50 kHz, and the lock bench at typ, 27 °C, 2 kHz and 50 kHz, and at 50 kHz with a planted charge of 0.15 fC a cycle on vctrl (the bench's qleak), for the hand comparisons of the tests and the report.

The spread of f_c/f_tune under mismatch is estimated by hand from the kit's mismatch coefficients and the core's device sizes, term by term, and simulated on 40 fixed-seed samples.

```
.venv/bin/python -m quarp.tunepll.matching --n-nmos 1.38 --n-pmos 1.55   # hand estimate
make tunepll-mc   # 40 samples of the openloop and comparator benches, records and histogram
```

`make tunepll-mc` records the samples of both benches in tests/cases, where the tests compare them with the hand estimate, and draws doc/tunepll_mc.png. "QUARP TunePLL core" describes the circuits and gives the figures.

## 3. Tools

The flow needs the tools below on PATH. .ci/run checks for them and installs the Debian packages it uses.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off: DRC, LVS, extraction and every specification row at every corner |
| KLayout | layout drawing with the kit's SG13_dev PCells, and the kit's DRC deck |
| Magic, Netgen | extraction and LVS, called by signoff |
| ngspice | the benches, called by signoff |
| Python 3.11 | the quarp package (.venv) and Hdl21 with ihp-hdl21 (.venv-hdl21) |

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which `make ci` prints at its end, and nothing is released while that list holds a row.

## 4. Layout

| Path | Contents |
|------|----------|
| quarp/prims | plans of the primitives: devices, nets and placement |
| quarp/layout | klayout.db drawing of the plans (run by `klayout -zz -r`) |
| quarp/netlist | Hdl21 and plain SPICE schematics |
| quarp/checks | the ring and shield check (`python -m quarp.checks CELL.gds ...`) |
| quarp/tunepll | TunePLL: parameters, cells and devices, schematic writers, bench tables, the mismatch estimate, the Monte Carlo records and the lock plot |
| quarp/analysis | hand analysis of TunePLL (`python -m quarp.analysis`), its mismatch terms, and the C_unit study (`python -m quarp.analysis.cunit`) |
| benches | ngspice decks that sign-off runs, in study/ those of the C_unit study, in study/comparator/ the comparator cells tried in place of the core's, in study/loop/ a loop cell tried in place of the core's, and in study/convergence/ the free-running core of the default-tolerance study |
| signoff | sign-off configurations, copies of the locked limits, open items |
| doc | the primitive report, the C_unit study, the TunePLL core report and the design review table |
| tests | pytest tests, cases/ (own inputs), faults/ (patches of the planted faults) |
