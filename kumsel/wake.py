"""Figures of the wake bench: settling after pd falls, and the first row against a settled one."""

from kumsel import frame, measure

AOUT_WINDOW = 1.95e-3    # 0.5 LSB at x1
# DAC gate line against DAC current: 0.2 % of the current over the largest
# gm/Id of the DAC's main devices at the sign-off corners (19.5 per volt at
# slow, in the ramp generator's block bench)
DAC_WINDOW = 0.002 / 20.0
SECOND_ROW = 8.6e-6      # after the wake, where the bench starts the settled row
SCK_PERIOD = 80e-9       # the DAC gate carries the reference's ripple at this period


def figures(table, supply):
    for name in ("time", "v(pd)", "v(rst_d)", "v(xk.aout)", "v(xk.ramp)", "v(xk.xramp.vgd)"):
        if name not in table:
            raise measure.MeasureError(f"the waveform has no column {name}")
    time = table["time"]
    level = 0.5 * supply
    falls = measure.crossings(time, table["v(pd)"], level, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"expected one fall of pd, found {len(falls)}")
    wake_at = falls[0]
    # a row starts with its pixel reset; the pixel stays selected between rows
    rows = [t for t in measure.crossings(time, table["v(rst_d)"], level) if t > wake_at]
    ramps = [t for t in measure.crossings(time, table["v(run_d)"], level) if t > wake_at]
    if not rows or not ramps:
        raise measure.MeasureError("no row after the wake")

    # Both are judged up to the first row's start; what the row itself does to
    # them is in first_row_error_lsb, against a settled row.
    aout = measure.settle_time(time, table["v(xk.aout)"], wake_at, rows[0], AOUT_WINDOW)
    # the ramp integrates the DAC current, so its gate is judged over whole sck periods
    gate_time, gate = measure.running_mean(time, table["v(xk.xramp.vgd)"], SCK_PERIOD)
    dac = measure.settle_time(gate_time, gate, wake_at, rows[0], DAC_WINDOW)
    first = frame.row_crossings(table, 1, supply, start=wake_at)
    settled = frame.row_crossings(table, 1, supply, start=wake_at + SECOND_ROW)
    return {
        "time_us": max(aout, dac) * 1e6,
        "aout_settle_us": aout * 1e6,
        "dac_settle_us": dac * 1e6,
        "row_start_us": (rows[0] - wake_at) * 1e6,
        "first_ramp_us": (ramps[0] - wake_at) * 1e6,
        "first_row_lsb": first["offset_lsb"],
        "settled_row_lsb": settled["offset_lsb"],
        "first_row_error_lsb": first["offset_lsb"] - settled["offset_lsb"],
        "ramp_deviation_lsb": frame.ramp_deviation_lsb(table, "v(xk.ramp)", supply, wake_at + SECOND_ROW),
    }
