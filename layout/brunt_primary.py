import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import DiodeArray, DiodePair, finish, path_ohms, report, rows_for, start, write_metal  # noqa: E402

# SIZES
# The sizing runs may change the counts and lengths; the cell follows from these lines alone.
DP_UNITS, DP_L = 64, 0.4
DN_UNITS, DN_L = 60, 0.45
UNIT_W = 40.0
MAX_COLUMNS = 12
PAD_HEADER, RAIL_HEADER = 28.0, 28.0

# DRAW
layout, top = start("brunt_primary")
rows = rows_for((DP_UNITS, DN_UNITS), MAX_COLUMNS)
dp = DiodeArray(layout, "brunt_primary_dp", "p", DP_UNITS, UNIT_W, DP_L, rows)
dn = DiodeArray(layout, "brunt_primary_dn", "n", DN_UNITS, UNIT_W, DN_L, rows)
# COLLECTOR RINGS
# A ptap ring at VSS outside DP's well and an n-well ring with ntap at VDD round DN, each outside the array's own
# tie ring; the pair ties each to its rail. layout/ring_check.py fails the cell if either is missing.
dp.collector_ring()
dn.collector_ring()
pair = DiodePair(layout, top, dp, dn, PAD_HEADER, RAIL_HEADER)
pair.label("PAD", "VDD", "VSS")
finish(layout, out)  # noqa: F821

# PATH RESISTANCE AND CURRENT DENSITY
# The kit's DC current rules hold for 11 years at 105 C. A strike lasts a few hundred ns, so they bound nothing
# here; the ratios only show how hard each part is driven, and the melting width is the limit that applies.
print("\n".join(report("brunt_primary", pair, "PAD", "DP", "DN")))

# DRAWN PATH FOR THE TOP CELL
write_metal(out, "brunt_primary", {  # noqa: F821
    "rpad_dp": path_ohms(pair.pad_path("dp")), "rpad_dn": path_ohms(pair.pad_path("dn")),
    "rrail_dp": path_ohms(pair.rail_path("dp")), "rrail_dn": path_ohms(pair.rail_path("dn"))})
