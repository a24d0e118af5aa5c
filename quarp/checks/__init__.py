# ----------------------------------------------------------------------
# __init__.py   guard ring and shielded route check
# ----------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import klayout.db as db

from ..kit import QuarpError
from . import rings, shields

FIELDS = {
    "mirror":   ("ring",),
    "pair":     ("ring",),
    "ring":     ("ring", "inner"),
    "route":    ("layer", "below", "above", "span", "labels", "shapes"),
    "caparray": (),
}
NOT_APPLICABLE = "n/a (no ring or shielded route)"


class Unreadable(Exception):
    """An input that the check cannot run on."""


@dataclass
class Outcome:
    cell: str
    failures: list = field(default_factory=list)
    applicable: bool = True

    @property
    def passed(self):
        return not self.failures

    def verdict(self):
        if self.failures:
            return "FAIL: " + "; ".join(self.failures)
        return "pass" if self.applicable else NOT_APPLICABLE


# ======================================================================
# Inputs
# ======================================================================

def numbers(value, count):
    return isinstance(value, list) and len(value) == count and \
        all(isinstance(item, Real) and not isinstance(item, bool) for item in value)


def garbled(plan):
    """The first reason the plan cannot be checked, or None."""
    if not isinstance(plan, dict):
        return "is not a JSON object"
    for name in ("primitive", "cell"):
        if name not in plan:
            return f"lacks the field {name!r}"
    kind = plan["primitive"]
    if kind not in FIELDS:
        return f"names an unknown primitive {kind!r}"
    for name in FIELDS[kind]:
        if name not in plan:
            return f"lacks the field {name!r}"

    if kind in ("mirror", "pair"):
        if plan["ring"] not in ("ptap", "ntap", "none"):
            return f"asks for an unknown ring {plan['ring']!r}"
        if plan["ring"] != "none" and plan.get("type") not in rings.NEEDS:
            return f"gives no device type n, p or rppd (type = {plan.get('type')!r})"
    if kind == "ring":
        if plan["ring"] not in ("ptap", "ntap"):
            return f"asks for an unknown ring {plan['ring']!r}"
        if not numbers(plan["inner"], 4):
            return "gives no inner box of four numbers"
    if kind == "route":
        for name in ("layer", "below", "above"):
            if plan[name] not in shields.METALS:
                return f"names an unknown metal {plan[name]!r} as {name}"
        for name in ("below", "above"):
            if shields.cut_between(plan["layer"], plan[name]) is None:
                return f"puts the {name} plane on {plan[name]}, which is not next to {plan['layer']}"
        if not numbers(plan["span"], 2) or plan["span"][0] >= plan["span"][1]:
            return "gives no span [x0, x1] with x0 < x1"
        labels = [item for item in plan["labels"] if isinstance(item, dict) and item.get("net") == "sig"] \
            if isinstance(plan["labels"], list) else []
        if not labels or not numbers([labels[0].get("x"), labels[0].get("y")], 2):
            return "gives no point of the signal (a label of net sig)"
        if not isinstance(plan["shapes"], list) or not all(
                isinstance(item, dict) and (item.get("kind") != "shield" or numbers(item.get("box"), 4))
                for item in plan["shapes"]):
            return "lists shapes without a box"
    return None


def load_plan(path):
    if not path.is_file():
        raise Unreadable(f"no plan {path} beside the layout")
    try:
        plan = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise Unreadable(f"the plan {path} cannot be read: {error}") from None
    reason = garbled(plan)
    if reason:
        raise Unreadable(f"the plan {path} {reason}")
    return plan


def load_layout(path):
    if not path.is_file():
        raise Unreadable(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"the layout {path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"the layout {path} has {len(tops)} top cells ({names}), the check needs exactly one")
    return layout, tops[0]


# ======================================================================
# Check
# ======================================================================

def applies(plan):
    if plan["primitive"] in ("mirror", "pair"):
        return plan["ring"] != "none"
    return plan["primitive"] in ("ring", "route")


def run(gds_path, plan_path=None):
    """The outcome of one cell: its failures, or pass, or not applicable."""
    gds = Path(gds_path)
    plan_file = Path(plan_path) if plan_path is not None else gds.with_suffix(".json")
    outcome = Outcome(gds.stem)
    plan = layout = None
    try:
        plan = load_plan(plan_file)
    except Unreadable as error:
        outcome.failures.append(str(error))
    try:
        layout, top = load_layout(gds)
    except Unreadable as error:
        outcome.failures.append(str(error))
    if outcome.failures:
        return outcome

    if plan["cell"] != top.name:
        outcome.failures.append(f"the plan is for cell {plan['cell']!r}, the layout's top cell is {top.name!r}")
        return outcome
    if not applies(plan):
        outcome.applicable = False
        return outcome

    layers = rings.layer_regions(layout, top)
    judge = shields.check if plan["primitive"] == "route" else rings.check
    try:
        outcome.failures.extend(judge(plan, layers, layout.dbu))
    except QuarpError as error:
        outcome.failures.append(str(error))
    return outcome


def check(gds_path, plan_path=None):
    """Failures of one cell; an empty list is a pass, whether or not the check applies."""
    return run(gds_path, plan_path).failures
