"""Figures of one converted frame from a bench's wrdata file."""

import os

from kumsel import measure


def frame_figures(table, m, supply, skip=1):
    """Crossing counts, CDS offset, counted code and clip of the last frame in a table.

    The first `skip` ramps (the pre-run of the auto-zero) are not conversions.
    """
    for name in ("time", "v(run_d)", "v(comp)", "v(clip)"):
        if name not in table:
            raise measure.MeasureError(f"the waveform has no column {name}")
    counts = measure.ramp_counts(table["time"], table["v(run_d)"], table["v(comp)"], 0.5 * supply)
    counts = counts[skip:]
    if len(counts) != 2 * m:
        raise measure.MeasureError(f"found {len(counts)} conversion ramps, expected {2 * m}")
    reset, signal = counts[:m], counts[m:]
    bits = [measure.logic_level(table[f"v(c{i})"][-1], supply) for i in range(11, -1, -1)]
    return {
        "reset": reset,
        "signal": signal,
        "offset_lsb": measure.cds_offset(reset, signal),
        "code": measure.code_from_bits(bits),
        "clip": measure.logic_level(table["v(clip)"][-1], supply),
    }


def supply_from_env():
    try:
        return float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"SIGNOFF_VDDD is not set to a number: {error}") from error


def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)
