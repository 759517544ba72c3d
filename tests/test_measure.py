import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deck_runner  # noqa: E402
import measure  # noqa: E402
import temperature_runs as runs  # noqa: E402


# LINEARITY
def test_linearity_of_a_straight_line_is_zero():
    volts = np.linspace(0.7, 1.4, 8)
    assert measure.linearity_pct(volts, 19 * volts) == pytest.approx(0, abs=1e-9)


def test_linearity_known_bow():
    # f = V / (a + b V) with a = 46 ns V and b = 5.1 ns gives 1.01 % of span
    volts = np.linspace(0.7, 1.4, 8)
    freqs = volts / (46e-9 + 5.1e-9 * volts)
    assert measure.linearity_pct(volts, freqs) == pytest.approx(1.01, abs=0.03)


def test_linearity_single_outlier_known_answer():
    volts = np.array([0.0, 1.0, 2.0, 3.0])
    freqs = np.array([0.0, 1.0, 2.0, 3.4])
    # least-squares line 1.12 x - 0.08, largest miss 0.16 at x = 2, span 3.36
    assert measure.linearity_pct(volts, freqs) == pytest.approx(100 * 0.16 / 3.36, rel=1e-6)


def test_linearity_ignores_point_order():
    volts = np.linspace(0.7, 1.4, 8)
    freqs = volts / (46e-9 + 5.1e-9 * volts)
    assert measure.linearity_pct(volts[::-1], freqs[::-1]) == pytest.approx(
        measure.linearity_pct(volts, freqs))


def test_linearity_falling_curve_fails():
    volts = np.linspace(0.7, 1.4, 8)
    with pytest.raises(measure.MeasureError):
        measure.linearity_pct(volts, 30 - volts)


def test_linearity_short_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.linearity_pct([0.7, 1.4], [10, 20])


# DRIFT
def test_drift_picks_largest_in_either_order():
    assert measure.drift_pct([19.0, 19.38, 18.81], 19.0) == pytest.approx(2.0)
    assert measure.drift_pct([18.81, 19.38, 19.0], 19.0) == pytest.approx(2.0)
    assert measure.drift_pct([19.0, 18.62, 19.19], 19.0) == pytest.approx(2.0)


def test_drift_without_reference_fails():
    with pytest.raises(measure.MeasureError):
        measure.drift_pct([19.0], 0)


# SWEEP
def test_rise_min_known_answer_both_orders():
    assert measure.rise_min({-40: 70, 27: 94, 125: 130}) == 24
    assert measure.rise_min({125: 130, 27: 94, -40: 70}) == 24
    assert measure.rise_min({-40: 70, 27: 110, 125: 130}) == 20


def test_rise_min_falling_count_is_negative():
    assert measure.rise_min({-40: 90, 27: 80, 125: 130}) == -10


def test_rise_min_needs_two_temperatures():
    with pytest.raises(measure.MeasureError):
        measure.rise_min({27: 94})


def test_temperature_labels():
    assert [runs.temp_label(t) for t in runs.BENCHES["sweep"][1]] == ["m40", "27", "125"]


def test_sweep_deck_replaces_temperature_and_inlines_counter(tmp_path):
    header = ".lib x mos_tt\n.temp 27\n.param vdd=3.3\n"
    body = "Xsensor a b c snaptherm\n.include benches/cosim/counter.inc\n.end\n"
    deck = deck_runner.build_deck(header, tmp_path / "cells.spice", body, -40)
    assert ".temp -40" in deck and ".temp 27" not in deck
    assert "d_cosim" in deck and "$ROOT" not in deck


def test_supply_labels():
    assert [runs.supply_label(v) for v in (3.0, 3.3, 3.6, 2.9999)] == ["3v0", "3v3", "3v6", "3v0"]


def test_drift_reference_is_27c_at_3v3_in_any_order():
    points = [(-40, 3.0, 18.62), (27, 3.3, 19.0), (27, 3.6, 19.1), (125, 3.6, 19.19)]
    assert runs.drift_from_points(points) == pytest.approx(2.0)
    assert runs.drift_from_points(points[::-1]) == pytest.approx(2.0)


def test_drift_without_27c_3v3_point_fails():
    with pytest.raises(measure.MeasureError):
        runs.drift_from_points([(-40, 3.0, 18.62), (27, 3.0, 19.0)])


def test_drift_figures_fail_on_missing_supply():
    figures = {27: {"freq_a_mhz": 19.0, "supply_a_v": 3.3, "freq_b_mhz": 19.1}}
    with pytest.raises(measure.MeasureError):
        runs.drift_figures(figures, None)


# OUTPUT PARSING
def test_read_figures_parses_ngspice_lines():
    text = "freq_mhz = 1.903000e+01\nperiod    =  5.25e-08 targ= 1e-06\ncount = 94\n"
    figures = measure.read_figures(text)
    assert figures == {"freq_mhz": 19.03, "count": 94}


def test_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.pick(measure.read_figures("count = 94\n"), "freq_mhz")


def test_garbled_figure_is_not_read():
    figures = measure.read_figures("count = 9x4\nfreq_mhz = nan\n")
    assert "count" not in figures
    with pytest.raises(measure.MeasureError):
        measure.pick(figures, "freq_mhz")


def test_force_lin_fails_on_missing_step(tmp_path):
    lines = [f"freq_{measure.step_name(v)}_mhz = {19 * v}" for v in measure.FORCE_STEPS_V[:-1]]
    (tmp_path / "run.log").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.force_lin(tmp_path)


# START-UP
def square_wave(periods):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    times, values = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        times += [start, start + 1e-12, (start + end) / 2, (start + end) / 2 + 1e-12]
        values += [0.0, 1.2, 1.2, 0.0]
    return np.array(times), np.array(values)


def test_rising_edges_known_times():
    times, values = square_wave([50e-9] * 4)
    edges = measure.rising_edges(times, values, 0.6)
    assert np.allclose(np.diff(edges), 50e-9)


def test_settle_time_known_answer():
    periods = [80e-9] * 5 + [60e-9] * 5 + [50e-9] * 30
    edges = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    # the last period more than 2 % off ends at 1 us + 5 x 80 ns + 5 x 60 ns
    assert measure.settle_time(edges) == pytest.approx(1e-6 + 700e-9)


def test_settle_time_still_moving_fails():
    periods = np.linspace(80e-9, 50e-9, 40)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(edges)


# THRESHOLDS AT THE CROSSINGS
def test_crossing_levels_of_a_triangle_on_a_flat_threshold():
    times = np.linspace(0, 4, 4001)
    ramp = np.abs((times % 2) - 1)
    level = np.full_like(times, 0.25)
    assert measure.crossing_levels(times, ramp, level, +1) == pytest.approx([0.25, 0.25])
    assert measure.crossing_levels(times, ramp, level, -1) == pytest.approx([0.25, 0.25])


def test_crossing_levels_follow_a_moving_threshold():
    # the ramp rises as t and meets 0.5 + 0.1 t at t = 5/9, where the threshold is 5/9
    times = np.linspace(0, 1, 1001)
    level = 0.5 + 0.1 * times
    assert measure.crossing_levels(times, times, level, +1) == pytest.approx([5 / 9], rel=1e-6)
    assert measure.crossing_levels(times, times, level, -1).size == 0


def test_window_change_known_answer():
    assert measure.window_change_pct([0.464, 0.465, 0.466]) == pytest.approx(100 * 0.002 / 0.465)


def test_window_change_needs_two_windows():
    with pytest.raises(measure.MeasureError):
        measure.window_change_pct([0.464])
