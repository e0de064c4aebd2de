"""Figures of the dark conversion, from the waveform that conv.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import frame, measure  # noqa: E402

try:
    supply = frame.supply_from_env()
    measure.check_cosim_log(frame.data_path("run.log"))
    row = frame.row_crossings(measure.read_table(frame.data_path("conv.dat")), 1, supply, cut=True)
except measure.MeasureError as error:
    sys.exit(f"post_conv: {error}")

print(f"dark_offset_lsb = {row['offset_lsb']:.4f}")
print(f"reset_count = {row['reset'][0]:.3f}")
print(f"signal_count = {row['signal'][0]:.3f}")
