# ----------------------------------------------------------------------
# common.py   parsing and checks shared by the primitives
# ----------------------------------------------------------------------

import math
import re

from ..kit import MAX_SIZE, QuarpError


def ratio(text, what="ratio", least=1):
    """'1:4' as (1, 4), both whole and at least least; with least = 0 one side may be 0, not both."""
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", str(text))
    if not match:
        raise QuarpError(f"{what} {text!r} is not of the form A:B with whole numbers")
    parts = int(match[1]), int(match[2])
    if min(parts) < least:
        raise QuarpError(f"{what} {text!r} needs both sides of at least {least}")
    if max(parts) < 1:
        raise QuarpError(f"{what} {text!r} holds no unit")
    return parts


def length(value, what, least, most=MAX_SIZE):
    """A drawn length in um, at least the kit's minimum."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise QuarpError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise QuarpError(f"{what} must be a positive length in um, not {value!r}")
    if number < least - 1e-9:
        raise QuarpError(f"{what} = {number:g} um is under the kit's minimum of {least:g} um")
    if number > most:
        raise QuarpError(f"{what} = {number:g} um is over the {most:g} um allowed here")
    return number


def count(value, what, least=0, most=64):
    try:
        number = int(str(value), 10)
    except ValueError:
        raise QuarpError(f"{what} {value!r} is not a whole number") from None
    if not least <= number <= most:
        raise QuarpError(f"{what} must lie from {least} to {most}, not {number}")
    return number


def choice(value, what, options):
    if value not in options:
        raise QuarpError(f"{what} {value!r} is not one of {', '.join(options)}")
    return value


def spread(counts):
    """Units of each group spread evenly along a row, as a list of group indices."""
    keys = [((unit + 0.5) / size, group) for group, size in enumerate(counts) for unit in range(size)]
    return [group for _, group in sorted(keys)]


def symmetric(counts, what):
    """A row that is its own mirror image, so that every group shares one centroid."""
    odd = [group for group, size in enumerate(counts) if size % 2]
    if len(odd) > 1:
        raise QuarpError(f"{what}: a common centroid in one row needs at most one group of odd count, not {counts}")
    half = spread([size // 2 for size in counts])
    return half + odd + half[::-1]
