# ----------------------------------------------------------------------
# draw.py   KLayout entry: plan JSON in, GDS out
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from quarp.layout import caparray, mirror, pair, ring, route  # noqa: E402

DRAWERS = {"mirror": mirror.draw, "caparray": caparray.draw, "pair": pair.draw, "ring": ring.draw, "route": route.draw}


def main(plan_path, gds_path):
    plan = json.loads(Path(plan_path).read_text())
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")
    top = DRAWERS[plan["primitive"]](layout, plan)

    # flatten the PCells so that the GDS holds one cell
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(gds_path)


try:
    main(plan, out)  # noqa: F821 (set by klayout -rd)
except Exception as error:  # noqa: BLE001
    print(f"quarp layout: {error}", file=sys.stderr)
    sys.exit(1)
