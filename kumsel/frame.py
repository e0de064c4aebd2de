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


def read_codes(table, count, supply):
    """The code of each row, sampled 20 ns after its done pulse.

    Refuses a missing row, a bit that is neither 0 nor 1, and a clipped row.
    """
    for name in ["time", "v(done)", "v(clip)"] + [f"v(c{i})" for i in range(12)]:
        if name not in table:
            raise measure.MeasureError(f"the waveform has no column {name}")
    time = table["time"]
    dones = measure.crossings(time, table["v(done)"], 0.5 * supply)
    if len(dones) != count:
        raise measure.MeasureError(f"{len(dones)} frames finished, expected {count}")
    codes = []
    for number, done in enumerate(dones, start=1):
        index = next((i for i, t in enumerate(time) if t >= done + 20e-9), None)
        if index is None:
            raise measure.MeasureError(f"frame {number} ends with the simulation")
        try:
            bits = [measure.logic_level(table[f"v(c{i})"][index], supply) for i in range(11, -1, -1)]
            clip = measure.logic_level(table["v(clip)"][index], supply)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"frame {number}: garbled code read: {error}") from error
        if clip:
            raise measure.MeasureError(f"frame {number} clipped, so its code is out of range")
        codes.append(measure.code_from_bits(bits))
    return codes
