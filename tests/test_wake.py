import math

import pytest

from kumsel import measure, wake

NS = 1e-9
US = 1e-6


def ramp_level(t, ramps):
    """run and comp for ramps given as (start, counts, crossing count)."""
    for start, counts, cross in ramps:
        if start <= t < start + counts * 10 * NS:
            return 1.2, 1.2 if t >= start + cross * 10 * NS else 0.0
    return 0.0, 0.0


def wake_table(first_signal=140.0, settled_signal=139.5, dac_tau=200 * NS, bump=0.2e-3):
    rows = [(2.5 * US, 12, 5), (2.7 * US, 64, 12), (3.5 * US, 256, first_signal),
            (9.7 * US, 12, 5), (9.9 * US, 64, 12), (10.7 * US, 256, settled_signal)]
    table = {name: [] for name in ("time", "v(pd)", "v(rst_d)", "v(run_d)", "v(comp)",
                                   "v(xk.aout)", "v(xk.ramp)", "v(xk.xramp.vgd)")}
    for k in range(14000):
        t = k * NS
        run, comp = ramp_level(t, rows)
        after = max(0.0, t - 1 * US)
        table["time"].append(t)
        table["v(pd)"].append(1.2 if t < 1 * US else 0.0)
        table["v(rst_d)"].append(1.2 if 2.4 * US <= t < 2.9 * US or 9.6 * US <= t < 10.1 * US else 0.0)
        table["v(run_d)"].append(run)
        table["v(comp)"].append(comp)
        table["v(xk.aout)"].append(0.5 + 0.05 * math.exp(-after / (100 * NS)))
        # the row's own start kicks the gate; that belongs to the row, not the wake
        kick = 0.5e-3 if t > 2.45 * US else 0.0
        table["v(xk.xramp.vgd)"].append(1.0 + 0.01 * math.exp(-after / dac_tau) + kick)
        ramp = 0.0
        if 10.7 * US <= t < 10.7 * US + 2560 * NS:
            ramp = (t - 10.7 * US) / (10 * NS) * 3.9e-3
            if abs(t - 12.0 * US) < 1 * NS:
                ramp += bump
        table["v(xk.ramp)"].append(ramp)
    return table


def test_wake_figures_known_answers():
    figures = wake.figures(wake_table(), 1.2)
    assert figures["aout_settle_us"] == pytest.approx(0.1 * math.log(0.05 / 1.95e-3), rel=0.01)
    # the gate is judged on its mean over an sck period, which lags the exponential
    # and is judged against its value at the row start, 1.4 us after the wake
    lag = (0.2 / 0.08) * (math.exp(0.08 / 0.2) - 1)
    left = 0.01 * lag * math.exp(-1.4 / 0.2)
    assert figures["dac_settle_us"] == pytest.approx(0.2 * math.log(0.01 * lag / (wake.DAC_WINDOW + left)), rel=0.01)
    assert figures["time_us"] == pytest.approx(figures["dac_settle_us"])
    assert figures["first_row_error_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["ramp_deviation_lsb"] == pytest.approx(0.2e-3 / (1 / 256), rel=0.1)


def test_wake_picks_the_slower_settling_in_both_orders():
    slow_dac = wake.figures(wake_table(dac_tau=400 * NS), 1.2)
    fast_dac = wake.figures(wake_table(dac_tau=20 * NS), 1.2)
    assert slow_dac["time_us"] == pytest.approx(slow_dac["dac_settle_us"])
    assert fast_dac["time_us"] == pytest.approx(fast_dac["aout_settle_us"])
    assert fast_dac["time_us"] < slow_dac["time_us"]


def test_wake_first_row_error_sign():
    assert wake.figures(wake_table(first_signal=139.0), 1.2)["first_row_error_lsb"] == pytest.approx(-0.5, abs=1e-3)


def test_wake_refuses_missing_columns_and_rows():
    table = wake_table()
    del table["v(xk.xramp.vgd)"]
    with pytest.raises(measure.MeasureError):
        wake.figures(table, 1.2)
    table = wake_table()
    cut = {name: values[:9000] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        wake.figures(cut, 1.2)
    table = wake_table()
    table["v(pd)"] = [1.2] * len(table["time"])
    with pytest.raises(measure.MeasureError, match="fall of pd"):
        wake.figures(table, 1.2)
