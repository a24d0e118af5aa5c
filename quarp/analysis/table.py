# ----------------------------------------------------------------------
# table.py   V_thvco and I_tune at lock over temperature
# ----------------------------------------------------------------------

from typing import NamedTuple

from .pll import X_RATIO, Y_RATIO, AnalysisError, itune_at_lock, number, positive, thvco

TEMPERATURES  = (-40.0, 27.0, 85.0)
SLOPE_FACTORS = (1.33, 1.82)
FREQUENCIES   = (2e3, 50e3)
C_UNIT        = 100e-15
VCO_UNITS     = 15

PREFIXES = ((1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))


class Row(NamedTuple):
    temperature: float
    thvco: tuple
    itune: dict


def values(items, what, check=positive):
    """A non-empty tuple of numbers from one number or an iterable."""
    if isinstance(items, str) or not hasattr(items, "__iter__"):
        items = (items,)
    result = tuple(check(item, what) for item in items)
    if not result:
        raise AnalysisError(f"{what} needs at least one value")
    return result


def current_table(temperatures=TEMPERATURES, slope_factors=SLOPE_FACTORS, frequencies=FREQUENCIES,
                  C_unit=C_UNIT, units=VCO_UNITS, X=X_RATIO, Y=Y_RATIO):
    """One Row per temperature, spanning the least and greatest slope factor."""
    temperatures = values(temperatures, "temperature", number)
    slope_factors = values(slope_factors, "n")
    frequencies = values(frequencies, "f_ref")
    C_vco = positive(C_unit, "C_unit") * positive(units, "units")
    low, high = min(slope_factors), max(slope_factors)

    rows = []
    for temperature in temperatures:
        span = thvco(temperature, low, X, Y), thvco(temperature, high, X, Y)
        itune = {f_ref: tuple(itune_at_lock(value, C_vco, f_ref) for value in span) for f_ref in frequencies}
        rows.append(Row(temperature, span, itune))
    return rows


# ======================================================================
# Text form
# ======================================================================

def scaled(low, high, unit):
    """'65 to 89 pA', with the prefix of the higher value, so that neither reads 1000 or more."""
    for factor, prefix in reversed(PREFIXES):
        if abs(high) >= factor:
            break
    digits = 0 if abs(low) / factor >= 10 else 1
    return f"{low / factor:.{digits}f} to {high / factor:.{digits}f} {prefix}{unit}"


def frequency(value):
    if value >= 1e3:
        return f"{value / 1e3:g} kHz"
    return f"{value:g} Hz"


def format_table(rows):
    """Markdown table of current_table rows."""
    if not rows:
        raise AnalysisError("the current table has no rows")
    frequencies = list(rows[0].itune)
    header = ["Temperature", "V_thvco"] + [f"I_tune at {frequency(f_ref)}" for f_ref in frequencies]
    body = []
    for row in rows:
        cells = [f"{row.temperature:g} °C", f"{row.thvco[0] * 1e3:.1f} to {row.thvco[1] * 1e3:.1f} mV"]
        cells += [scaled(*row.itune[f_ref], "A") for f_ref in frequencies]
        body.append(cells)

    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header] + body]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)
