# ----------------------------------------------------------------------
# api.py   Python calls of the primitive generators
# ----------------------------------------------------------------------

from .build import build, output_paths


def mirror(out, ratio="1:4", w=1.0, l=4.0, dummies=2, device="lv", type="n",
           pattern="interdigitated", ring="ptap", kit="ihp-sg13g2", schematic="auto"):
    """Builds a mirror; returns the paths of its plan, schematic and layout."""
    from .prims import mirror as mirror_plan
    _, cell = output_paths(out)
    plan = mirror_plan.plan(cell=cell, ratio_text=ratio, w=w, l=l, dummies=dummies, device=device,
                            kind=type, pattern=pattern, ring=ring, kit=kit)
    return build(plan, out, writer=schematic)


def caparray(out, units=16, split="15:1", centroid=True, unit_ff=100.0, style="compact", nets=None, columns=None,
             edge=True, kit="ihp-sg13g2", schematic="auto"):
    """Builds a unit cap_cmim array; returns the paths of its plan, schematic and layout."""
    from .prims import caparray as caparray_plan
    _, cell = output_paths(out)
    plan = caparray_plan.plan(cell=cell, units=units, split_text=split, centroid=centroid, unit_ff=unit_ff,
                              style=style, nets=nets, columns=columns, edge=edge, kit=kit)
    made = build(plan, out, writer=schematic)
    made["notes"] = caparray_plan.balance_notes(plan)
    return made


def pair(out, w=2.0, l=1.0, fingers=4, dummies=2, device="lv", type="n", pattern="interdigitated",
         rows=1, ring="ptap", kit="ihp-sg13g2", schematic="auto"):
    """Builds a matched MOS or rppd pair; returns the paths of its plan, schematic and layout."""
    from .prims import pair as pair_plan
    _, cell = output_paths(out)
    plan = pair_plan.plan(cell=cell, w=w, l=l, fingers=fingers, dummies=dummies, device=device, kind=type,
                          pattern=pattern, rows=rows, ring=ring, kit=kit)
    return build(plan, out, writer=schematic)


def ring(out, type="ptap", w=10.0, h=10.0, kit="ihp-sg13g2", schematic="auto"):
    """Builds a closed guard ring around an inner box; returns the paths of its files."""
    from .prims import ring as ring_plan
    _, cell = output_paths(out)
    return build(ring_plan.plan(cell=cell, kind=type, w=w, h=h, kit=kit), out, writer=schematic)


def route(out, length=20.0, layer="Metal3", shield="vss", width=None, aggressors=False, kit="ihp-sg13g2",
          schematic="auto"):
    """Builds a shielded route; returns the paths of its files."""
    from .prims import route as route_plan
    _, cell = output_paths(out)
    plan = route_plan.plan(cell=cell, length_um=length, layer=layer, shield=shield, width=width,
                           aggressors=aggressors, kit=kit)
    return build(plan, out, writer=schematic)
