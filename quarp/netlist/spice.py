# ----------------------------------------------------------------------
# spice.py   plain SPICE schematic from a plan
# ----------------------------------------------------------------------

import re


def mirror(plan):
    lines = []
    for device in plan["devices"]:
        nets = " ".join(device[terminal] for terminal in ("d", "g", "s", "b"))
        lines.append(f"x{device['name']} {nets} {plan['model']} w={plan['w']:g}u l={plan['l']:g}u ng=1 m=1")
    return lines


def pair(plan):
    if plan["device"] != "rppd":
        return mirror(plan)
    return [f"x{device['name']} {device['p']} {device['n']} {device['b']} rppd w={plan['w']:g}u l={plan['l']:g}u m=1"
            for device in plan["devices"]]


def wires(plan):
    """Rings and routes hold no device, only their ports."""
    return []


def caparray(plan):
    return [f"x{unit['name']} {unit['top']} {unit['bottom']} {plan['model']} w={unit['w']:g}u l={unit['l']:g}u m=1"
            for unit in plan["units"]]


WRITERS = {"mirror": mirror, "caparray": caparray, "pair": pair, "ring": wires, "route": wires}


def netlist(plan):
    """A subcircuit of the plan's cell, one instance a unit, dummies included."""
    body = WRITERS[plan["primitive"]](plan)
    head = [f"* {plan['cell']}   {plan['primitive']} written from its parameters", "",
            f".subckt {plan['cell']} {' '.join(plan['ports'])}"]
    return "\n".join(head + body + [f".ends {plan['cell']}", ""])


def devices(text):
    """(model, nets, w, l) of every instance in a subcircuit, in order, for comparing two writers."""
    found = []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.replace("'", "").split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        found.append((model, tuple(nets), _number(sizes.get("w")), _number(sizes.get("l")), int(float(sizes.get("m", 1)))))
    if not found:
        raise ValueError("the netlist holds no instance")
    return found


def _number(text):
    if text is None:
        raise ValueError("an instance has no w or l")
    match = re.fullmatch(r"([-+\d.e]+)(u)?", text)
    if not match:
        raise ValueError(f"size {text!r} is not a number in um")
    return round(float(match[1]), 6)
