"""Operating conditions: the corners (named like the kit's Liberty files) and the table
axes. One source for characterization, the Liberty writer and the functional checks."""
from __future__ import annotations

PDK_NAME = "ihp-sg13g2"

# Corners named like the kit's Liberty files.
CORNERS: dict[str, dict] = {
    "typ_1p20V_25C": dict(lib="mos_tt", vdd=1.20, temp=25.0),
    "slow_1p08V_125C": dict(lib="mos_ss", vdd=1.08, temp=125.0),
    "fast_1p32V_m40C": dict(lib="mos_ff", vdd=1.32, temp=-40.0),
}

# Axes (ns, pF). Slews are kit axis values (0.0186 .. 2.5074 = the kit's max_transition),
# loads are for drive 1 and scale with the drive factor. The last load is the kit's table top
# and max_capacitance (sg13g2_stdcell: 0.3 pF x drive, e.g. inv_1 0.3, mux2_2 0.6, einvn_8 2.4),
# so our max_capacitance matches the kit peers' and is never an extrapolation of the table.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS_X1 = (0.001, 0.005, 0.02, 0.06, 0.15, 0.3)

# Constraint axes (ns): constrained (data) pin slew x related (clock) pin slew, 3 x 3.
CONSTRAINT_SLEWS = (0.0186, 0.3294, 1.263)

# Short names used by the functional checks and benches (typ, slow, fast).
SHORT = {name.split("_")[0]: name for name in CORNERS}
