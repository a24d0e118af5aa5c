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


def caparray(out, units=16, split="15:1", centroid=True, unit_ff=100.0, kit="ihp-sg13g2", schematic="auto"):
    """Builds a unit cap_cmim array; returns the paths of its plan, schematic and layout."""
    from .prims import caparray as caparray_plan
    _, cell = output_paths(out)
    plan = caparray_plan.plan(cell=cell, units=units, split_text=split, centroid=centroid, unit_ff=unit_ff, kit=kit)
    made = build(plan, out, writer=schematic)
    made["notes"] = caparray_plan.balance_notes(plan)
    return made
