"""Wake figures from the waveform that wake.sp wrote."""

import sys

sys.path.insert(0, ".")
from kumsel import wake  # noqa: E402
from kumsel import frame, measure  # noqa: E402

try:
    figures = wake.figures(measure.read_table(frame.data_path("wake.dat")), frame.supply_from_env())
except measure.MeasureError as error:
    sys.exit(f"post_wake: {error}")

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
