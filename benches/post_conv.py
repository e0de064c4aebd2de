"""Figures of the dark conversion, from the waveform that conv.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import frame, measure  # noqa: E402

try:
    supply = frame.supply_from_env()
    figures = frame.frame_figures(measure.read_table(frame.data_path("conv.dat")), 1, supply)
except measure.MeasureError as error:
    sys.exit(f"post_conv: {error}")

print(f"dark_offset_lsb = {figures['offset_lsb']:.4f}")
print(f"dark_code = {figures['code']}")
print(f"reset_count = {figures['reset'][0]:.3f}")
print(f"signal_count = {figures['signal'][0]:.3f}")
print(f"clip = {figures['clip']}")
