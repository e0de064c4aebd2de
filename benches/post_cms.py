"""Ratio error of the CMS modes, from the three frames that cms.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import frame, measure  # noqa: E402

try:
    supply = frame.supply_from_env()
    results = {}
    for m in (1, 2, 4):
        figures = frame.frame_figures(measure.read_table(frame.data_path(f"cms_m{m}.dat")), m, supply)
        if figures["clip"]:
            raise measure.MeasureError(f"the M = {m} frame clipped")
        results[m] = figures["code"]
        print(f"code_m{m} = {figures['code']}")
        print(f"crossing_result_m{m} = {m * figures['offset_lsb']:.3f}")
    error = measure.worst_ratio_error_pct(results)
except measure.MeasureError as error_text:
    sys.exit(f"post_cms: {error_text}")

print(f"ratio_error_pct = {error:.4f}")
