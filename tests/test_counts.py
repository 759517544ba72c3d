import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from snaptherm import counts  # noqa: E402
from snaptherm.counts import CountError  # noqa: E402

SHORT = 5e-6  # WINDOW = 100
LONG = 100e-6  # WINDOW = 2000


# WINDOW
def test_window_lengths():
    assert counts.window_s() == pytest.approx(100e-6, rel=1e-12)
    assert counts.window_s(100) == pytest.approx(5e-6, rel=1e-12)
    assert counts.window_s(100, reference_hz=10e6) == pytest.approx(10e-6, rel=1e-12)


# COUNT OF ONE WINDOW
def test_count_worked_case():
    # 19.3 MHz for 5 us is 96.5 periods
    # phase 0.25: floor(96.5 - 0.25) = 96, phase 0.75: floor(96.5 - 0.75) = 95
    assert counts.count_of_window(19.3e6, SHORT, 0.25) == 96
    assert counts.count_of_window(19.3e6, SHORT, 0.75) == 95
    # 20 MHz for 100 us is 2000 periods, floor(2000 - 0.5) = 1999
    assert counts.count_of_window(20e6, LONG, 0.5) == 1999


def test_count_saturates():
    # 40.95 MHz for 100 us: floor(4095 - 0.5) = 4094, 41 MHz: 4099 held at 4095
    assert counts.count_of_window(40.95e6, LONG, 0.5) == 4094
    assert counts.count_of_window(41e6, LONG, 0.5) == 4095
    assert counts.count_of_window(500e6, LONG, 0.5) == 4095


def test_count_invalid_when_round_trip_too_slow():
    # 3 MHz (333.3 ns) against 11 reference periods (550 ns)
    # phase 0.5: rise 1.5 T = 500 ns, fall phase 1 - frac(14.5) = 0.5, valid, 14
    # phase 0.8: rise 1.8 T = 600 ns, invalid
    assert counts.count_of_window(3e6, SHORT, 0.5) == 14
    assert counts.count_of_window(3e6, SHORT, 0.8) == 0
    assert counts.count_of_window(0.0, SHORT, 0.5) == 0


def test_count_invalid_from_either_end():
    # 3 MHz for 5.2 us is 15.6 periods
    # phase 0.1: rise 1.1 T, fall phase 1 - frac(15.5) = 0.5, valid, 15
    # phase 0.5: rise 1.5 T = 500 ns, fall phase 1 - frac(15.1) = 0.9, 633 ns, invalid
    # phase 0.7: rise 1.7 T = 567 ns, invalid, fall phase 1 - frac(14.9) = 0.1
    window = counts.window_s(104)
    assert counts.count_of_window(3e6, window, 0.1) == 15
    assert counts.count_of_window(3e6, window, 0.5) == 0
    assert counts.count_of_window(3e6, window, 0.7) == 0


# LOWEST VALID FREQUENCY
def test_lowest_valid_frequency():
    # both ends take up to 2 periods, within 11 reference periods of 50 ns
    assert counts.lowest_valid_hz() == pytest.approx(2 * 20e6 / 11, rel=1e-12)
    assert counts.lowest_valid_hz(10e6, 23) == pytest.approx(2 * 10e6 / 22, rel=1e-12)


def test_lowest_valid_frequency_is_the_safe_side():
    lowest = counts.lowest_valid_hz()
    phases = np.linspace(0, 1, 201, endpoint=False)
    assert all(counts.count_of_window(1.001 * lowest, SHORT, p) > 0 for p in phases)
    assert counts.count_of_window(0.999 * lowest, SHORT, 0.999) == 0
    # below half the bound the rise alone takes more than 11 reference periods
    assert all(counts.count_of_window(0.499 * lowest, SHORT, p) == 0 for p in phases)


# MEAN OVER PHASE
def test_mean_count_known_answers():
    # floor(x - phase) is floor(x) for phase < frac(x), else floor(x) - 1,
    # so the mean is x - 1: 96.5 - 1 = 95.5
    assert counts.mean_count(19.3e6, SHORT) == pytest.approx(95.5, rel=1e-12)
    means = counts.mean_count(np.array([10e6, 20e6]), LONG)
    assert isinstance(means, np.ndarray)
    assert means == pytest.approx([999.0, 1999.0], rel=1e-12)
    # saturation: 40.9 MHz gives 4090 - 1, 41 MHz only 4095 or 4094 -> 4095
    assert counts.mean_count(40.9e6, LONG) == pytest.approx(4089.0, rel=1e-12)
    assert counts.mean_count(41e6, LONG) == pytest.approx(4095.0, rel=1e-12)


def test_mean_count_with_invalid_phases():
    # 3 MHz for 5 us: 15 periods, so the fall phase equals the phase and both
    # ends pass for phase < 550 ns / 333.3 ns - 1 = 0.65, count 14 there
    # mean = 0.65 * 14 = 9.1
    assert counts.mean_count(3e6, SHORT) == pytest.approx(9.1, rel=1e-9)


@pytest.mark.parametrize("freq_hz, window", [
    (3e6, counts.window_s(104)), (3.125e6, SHORT), (2.5e6, SHORT), (19.3e6, SHORT),
    (819.1e6, SHORT)])
def test_mean_count_is_mean_over_phase(freq_hz, window):
    phases = (np.arange(20000) + 0.5) / 20000
    grid = np.mean([counts.count_of_window(freq_hz, window, p) for p in phases])
    assert counts.mean_count(freq_hz, window) == pytest.approx(grid, abs=2e-3)


# FREQUENCY OF A READING
def test_frequency_known_answers():
    # (95.5 + 1) / 5 us = 19.3 MHz
    assert counts.frequency_hz(95.5, SHORT) == pytest.approx(19.3e6, rel=1e-12)
    assert counts.frequency_hz(1999, LONG) == pytest.approx(20e6, rel=1e-12)


def test_frequency_inverts_mean_count():
    freqs = np.array([4.2e6, 14e6, 19.3e6, 26e6, 40.9e6])
    back = counts.frequency_hz(counts.mean_count(freqs, LONG), LONG)
    assert isinstance(back, np.ndarray)
    assert back == pytest.approx(freqs, rel=1e-12)
    assert counts.frequency_hz(counts.mean_count(freqs[::-1], LONG), LONG) == pytest.approx(
        freqs[::-1], rel=1e-12)


# GARBLED INPUT
@pytest.mark.parametrize("args, message", [
    (("19.3e6", SHORT, 0.5), "freq_hz must be a number"),
    ((None, SHORT, 0.5), "freq_hz must be a number"),
    ((float("nan"), SHORT, 0.5), "freq_hz must be finite"),
    ((-1e6, SHORT, 0.5), "freq_hz must not be negative"),
    ((19.3e6, 0.0, 0.5), "window_s must be positive"),
    ((19.3e6, -5e-6, 0.5), "window_s must be positive"),
    ((19.3e6, 0.5e-6, 0.5), "shorter than the acknowledge limit"),
    ((19.3e6, SHORT, 1.0), r"phase must be in \[0, 1\)"),
    ((19.3e6, SHORT, -0.1), r"phase must be in \[0, 1\)"),
    ((19.3e6, SHORT, float("nan")), "phase must be finite"),
])
def test_count_garbled_input_fails(args, message):
    with pytest.raises(CountError, match=message):
        counts.count_of_window(*args)


@pytest.mark.parametrize("freq_hz, window, message", [
    (["a", 1e6], SHORT, "freq_hz must be numeric"),
    ([19.3e6, -1.0], SHORT, "freq_hz must not be negative"),
    ([19.3e6, float("nan")], SHORT, "freq_hz must be finite"),
    (19.3e6, 0.0, "window_s must be positive"),
    (19.3e6, "5us", "window_s must be a number"),
])
def test_mean_count_garbled_input_fails(freq_hz, window, message):
    with pytest.raises(CountError, match=message):
        counts.mean_count(freq_hz, window)


@pytest.mark.parametrize("count, window, message", [
    (4096, LONG, "count outside 0 to 4095"),
    (-1, LONG, "count outside 0 to 4095"),
    ([100, 5000], LONG, "count outside 0 to 4095"),
    (0, LONG, "invalid conversion"),
    (4095, LONG, "saturated"),
    ("1999", LONG, "count must be numeric"),
    (1999, 0.0, "window_s must be positive"),
    (1999, float("inf"), "window_s must be finite"),
])
def test_frequency_garbled_input_fails(count, window, message):
    with pytest.raises(CountError, match=message):
        counts.frequency_hz(count, window)


@pytest.mark.parametrize("args, message", [
    ((0,), "window_cycles must be positive"),
    ((2000.5,), "window_cycles must be an integer"),
    ((2000, 0.0), "reference_hz must be positive"),
    ((2000, "20 MHz"), "reference_hz must be a number"),
])
def test_window_garbled_input_fails(args, message):
    with pytest.raises(CountError, match=message):
        counts.window_s(*args)


def test_lowest_valid_garbled_input_fails():
    with pytest.raises(CountError, match="ack_limit must be at least 2"):
        counts.lowest_valid_hz(20e6, 1)
    with pytest.raises(CountError, match="reference_hz must be positive"):
        counts.lowest_valid_hz(-20e6)


# AGAINST THE RTL IN ICARUS
RTL_RUNS = [
    # half period (ps), start (ps), frames
    (25907, 7777, 10),    # 19.30 MHz
    (119047, 3333, 10),   # 4.20 MHz
    (160001, 12345, 16),  # 3.12 MHz, valid at some phases only
    (600, 101, 6),        # 833 MHz, saturated
]


def test_counter_rtl_matches_count_of_window(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be on PATH to check the counter RTL")

    program = tmp_path / "ideal_osc_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(program),
                    str(ROOT / "tests" / "cases" / "counts" / "ideal_osc_tb.sv"),
                    str(ROOT / "rtl" / "snaptherm_counter.sv")],
                   check=True, capture_output=True, text=True, timeout=120)

    outcomes = set()
    for half_ps, start_ps, frames in RTL_RUNS:
        run = subprocess.run([vvp, "-n", str(program), f"+half_ps={half_ps}",
                              f"+start_ps={start_ps}", f"+frames={frames}"],
                             check=True, capture_output=True, text=True, timeout=120)
        rows = re.findall(r"frame delay_ps=(\d+) count=(\d+)", run.stdout)
        assert len(rows) == frames, run.stdout

        # The first conversion after reset is discarded.
        assert int(rows[0][1]) == 0
        period_ps = 2 * half_ps
        for delay_ps, count in rows[1:]:
            expected = counts.count_of_window(1e12 / period_ps, SHORT, int(delay_ps) / period_ps)
            assert int(count) == expected, (half_ps, delay_ps)
            outcomes.add("invalid" if expected == 0 else
                         "saturated" if expected == counts.FULL_SCALE else "valid")

    assert outcomes == {"valid", "invalid", "saturated"}
