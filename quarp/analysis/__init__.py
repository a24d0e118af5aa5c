# ----------------------------------------------------------------------
# __init__.py   hand analysis of TunePLL
# ----------------------------------------------------------------------

from .pll import (
    AnalysisError,
    Gains,
    Offset,
    Sides,
    characteristic_roots,
    cycle_matrix,
    decay_cycles,
    f_c,
    f_tune,
    fc_limits,
    fc_ratio,
    hysteresis,
    itune_at_lock,
    lead_lag,
    loop_gains,
    response,
    settling_cycles,
    side_settling,
    static_offset,
    symbolic,
    thermal_voltage,
    thvco,
)
from .table import Row, current_table, format_table
