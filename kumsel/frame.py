"""Figures of converted rows from a bench's wrdata file."""

import os

from kumsel import measure

FULL_SCALE_LSB = 1.0 / 256   # volts a count on the ramp at M = 1
EDGE_COUNTS = 4              # ramp counts left out at each end of a line fit


def row_crossings(table, m, supply, start=0.0, cut=False):
    """Crossing counts and CDS offset of the first row that starts after `start`.

    A row's ramps are its pre-run, which sets the auto-zero level and converts
    nothing, then M reset ramps and M signal ramps. With cut, the simulation
    may end inside the last signal ramp once its crossing is in.
    """
    for name in ("time", "v(run_d)", "v(comp)"):
        if name not in table:
            raise measure.MeasureError(f"the waveform has no column {name}")
    level = 0.5 * supply
    first = max(0, next((i for i, t in enumerate(table["time"]) if t >= start), len(table["time"])) - 1)
    window = {name: table[name][first:] for name in ("time", "v(run_d)", "v(comp)")}
    counts = measure.ramp_counts(window["time"], window["v(run_d)"], window["v(comp)"], level, cut=cut)
    if len(counts) < 2 * m + 1:
        raise measure.MeasureError(f"found {len(counts)} ramps after {start:.4g} s, expected {2 * m + 1}")
    pre_run, reset, signal = counts[0], counts[1:m + 1], counts[m + 1:2 * m + 1]
    return {
        "pre_run": pre_run,
        "reset": reset,
        "signal": signal,
        "offset_lsb": measure.cds_offset(reset, signal),
    }


def ramp_deviation_lsb(table, node, supply, start):
    """Worst deviation of `node` from its line over the first signal-length ramp after `start`, in LSB."""
    time = table["time"]
    if node not in table:
        raise measure.MeasureError(f"the waveform has no column {node}")
    rises = [t for t in measure.crossings(time, table["v(run_d)"], 0.5 * supply) if t >= start]
    falls = measure.crossings(time, table["v(run_d)"], 0.5 * supply, rising=False)
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            break
        if fall - rise > 200 * measure.PERIOD:
            low = rise + EDGE_COUNTS * measure.PERIOD
            high = fall - EDGE_COUNTS * measure.PERIOD
            pairs = [(t, v) for t, v in zip(time, table[node]) if low <= t <= high]
            return measure.line_deviation([p[0] for p in pairs], [p[1] for p in pairs]) / FULL_SCALE_LSB
    raise measure.MeasureError(f"no whole signal ramp after {start:.4g} s")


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
    rows = read_rows(table, count, supply)
    for number, (code, clip) in enumerate(rows, start=1):
        if clip:
            raise measure.MeasureError(f"frame {number} clipped, so its code is out of range")
    return [code for code, _ in rows]


def read_rows(table, count, supply):
    """(code, clip) of each row, sampled 20 ns after its done pulse."""
    for name in ["time", "v(done)", "v(clip)"] + [f"v(c{i})" for i in range(12)]:
        if name not in table:
            raise measure.MeasureError(f"the waveform has no column {name}")
    time = table["time"]
    dones = measure.crossings(time, table["v(done)"], 0.5 * supply)
    if len(dones) != count:
        raise measure.MeasureError(f"{len(dones)} frames finished, expected {count}")
    rows = []
    for number, done in enumerate(dones, start=1):
        index = next((i for i, t in enumerate(time) if t >= done + 20e-9), None)
        if index is None:
            raise measure.MeasureError(f"frame {number} ends with the simulation")
        try:
            bits = [measure.logic_level(table[f"v(c{i})"][index], supply) for i in range(11, -1, -1)]
            clip = measure.logic_level(table["v(clip)"][index], supply)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"frame {number}: garbled code read: {error}") from error
        rows.append((measure.code_from_bits(bits), clip))
    return rows
