"""Reset crossings and dark code of the x16, M = 4 row that power.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import frame, measure  # noqa: E402

try:
    supply = frame.supply_from_env()
    measure.check_cosim_log(frame.data_path("run.log"))
    table = measure.read_table(frame.data_path("power.dat"))
    row = frame.row_crossings(table, 4, supply)
    (code, clip), = frame.read_rows(table, 1, supply)
except measure.MeasureError as error:
    sys.exit(f"post_power: {error}")

print(f"reset_count_x16 = {max(row['reset']):.3f}")
print(f"reset_count_x16_min = {min(row['reset']):.3f}")
print(f"dark_offset_x16_lsb = {row['offset_lsb']:.4f}")
print(f"dark_code_x16_m4 = {code}")
print(f"dark_clip_x16_m4 = {clip}")
