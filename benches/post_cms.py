"""Ratio error of the CMS modes, from the three rows that cms.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import frame, measure  # noqa: E402

try:
    supply = frame.supply_from_env()
    measure.check_cosim_log(frame.data_path("run.log"))
    codes = frame.read_codes(measure.read_table(frame.data_path("cms.dat")), 3, supply)
    results = dict(zip((1, 2, 4), codes))
    error = measure.worst_ratio_error_pct(results)
except measure.MeasureError as error_text:
    sys.exit(f"post_cms: {error_text}")

for m, code in results.items():
    print(f"code_m{m} = {code}")
print(f"ratio_error_pct = {error:.4f}")
