# QUARP

QUARP is a Python library of layout primitives for the IHP SG13G2 process at 1.2 V, and the home of TunePLL, the in-pixel tuning loop of an event-based infrared pixel. Each primitive is a generator that writes a schematic netlist and a layout from the same parameters, built apart so that LVS compares two independent views. This release holds the two matched cells that set TunePLL's filter corner, the current mirror and the common-centroid cap_cmim array, together with the hand analysis of the loop. TunePLL itself is not built yet.

## 1. Set-up and use

On a fresh machine two commands do all the set-up.

```
make prims    # venvs, then every primitive of the sign-off library into build/prims
make ci       # set-up, builds, unit tests, signoff run of every configuration, open items
```

`make tunepll` takes the place of `make prims` as the main job once the block exists. The primitives are also built one at a time, from the command line or from Python.

```
quarp prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap -o build/mir.gds
quarp prim mirror --ratio 1:1 --w 5.0 --l 5.5 --device hv --type p --ring ntap -o build/mir_hv.gds
quarp prim caparray --units 16 --split 15:1 --centroid -o build/cvco_cbias.gds
```

```python
from quarp.api import mirror, caparray
mirror("build/mir.gds", ratio="1:4", w=1.0, l=4.0, dummies=2, ring="ptap")
caparray("build/cvco_cbias.gds", units=16, split="15:1", centroid=True, unit_ff=100)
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
| --ring | ptap (nMOS), ntap (pMOS) or none (tap bars at the row's ends) | ptap |
| --schematic | auto, hdl21 or spice | auto |

## 2. Tools

The flow needs the tools below on PATH. .ci/run checks for them and installs the Debian packages it uses.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off: DRC, LVS, extraction and every specification row at every corner |
| KLayout | layout drawing with the kit's SG13_dev PCells, and the kit's DRC deck |
| Magic, Netgen | extraction and LVS, called by signoff |
| ngspice | the benches, called by signoff |
| Python 3.11 | the quarp package (.venv) and Hdl21 with ihp-hdl21 (.venv-hdl21) |

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which `make ci` prints at its end, and nothing is released while that list holds a row.

## 3. Layout

| Path | Contents |
|------|----------|
| quarp/prims | plans of the primitives: devices, nets and placement |
| quarp/layout | klayout.db drawing of the plans (run by `klayout -zz -r`) |
| quarp/netlist | Hdl21 and plain SPICE schematics |
| quarp/analysis | hand analysis of TunePLL (`python -m quarp.analysis`) |
| benches | ngspice decks that sign-off runs |
| signoff | sign-off configurations, copies of the locked limits, open items |
| doc | the primitive report and the design review table |
| tests | pytest tests, cases/ (own inputs), fixtures/, faults/ |
