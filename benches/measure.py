import os
import re
import sys

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FORCE_STEPS_V = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)
SETTLE_TOLERANCE = 0.02
WINDOW_START_S = 0.3e-6
# force_lin's steps, as its deck writes them
STEP_DURATIONS_S = (1.15e-6, 1.05e-6, 1.0e-6, 0.95e-6, 0.9e-6, 0.85e-6, 0.8e-6, 0.8e-6)
WINDOW_END_MARGIN_S = 0.05e-6


class MeasureError(RuntimeError):
    pass


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def pick(figures, name):
    if name not in figures:
        raise MeasureError(f"{name} missing from the run's output")
    value = figures[name]
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


def linearity_pct(volts, freqs):
    """Largest deviation from the least-squares line, in % of the fitted span."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 3 or volts.size != freqs.size:
        raise MeasureError("need three or more matched points")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    slope, offset = np.polyfit(volts, freqs, 1)
    span = slope * (volts[-1] - volts[0])
    if span <= 0:
        raise MeasureError("frequency does not rise with the force voltage")
    return 100 * np.max(np.abs(freqs - (slope * volts + offset))) / span


def drift_pct(freqs, reference):
    """Largest deviation of any point from the reference frequency, in %."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or reference <= 0:
        raise MeasureError("no points or no reference")
    return 100 * np.max(np.abs(freqs / reference - 1))


def rise_min(counts_by_temp):
    """Smallest rise of the count between neighbouring temperatures."""
    if len(counts_by_temp) < 2:
        raise MeasureError("need two or more temperatures")
    temps = sorted(counts_by_temp)
    return min(counts_by_temp[b] - counts_by_temp[a] for a, b in zip(temps, temps[1:]))


def rising_edges(times, values, level):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def settle_time(edges, tolerance=SETTLE_TOLERANCE, final_periods=10):
    """Start of the first period from which every period stays within tolerance of the final one."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    if periods.size < 2 * final_periods:
        raise MeasureError("too few periods to judge settling")
    final = np.median(periods[-final_periods:])
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    if outside.size == 0:
        return edges[0]
    last_bad = outside[-1]
    if last_bad >= periods.size - final_periods:
        raise MeasureError("period still moving at the end of the run")
    return edges[last_bad + 1]


def step_name(volts):
    centivolts = round(volts * 100)
    return f"{centivolts // 100}v{centivolts % 100:02d}"


def crossing_levels(times, ramp, level, direction):
    """Threshold at the instants the ramp crosses it, upward (+1) or downward (-1)."""
    times, ramp, level = (np.asarray(a, dtype=float) for a in (times, ramp, level))
    gap = direction * (ramp - level)
    index = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    fraction = -gap[index] / (gap[index + 1] - gap[index])
    return level[index] + fraction * (level[index + 1] - level[index])


def window_change_pct(windows):
    """Spread of the crossing window over the force steps, in % of its mean."""
    windows = np.asarray(windows, dtype=float)
    if windows.size < 2 or np.any(windows <= 0):
        raise MeasureError("need two or more positive windows")
    return 100 * (windows.max() - windows.min()) / windows.mean()


def force_lin(run_dir):
    figures = read_figures(open(os.path.join(run_dir, "run.log")).read())
    freqs = [pick(figures, f"freq_{step_name(volts)}_mhz") for volts in FORCE_STEPS_V]
    print(f"linearity_pct = {linearity_pct(FORCE_STEPS_V, freqs):.4f}")

    # thresholds where the ramp meets them, over each step's measuring window
    data = np.loadtxt(os.path.join(run_dir, "force_lin_window.txt"), ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 1000:
        raise MeasureError("force_lin_window.txt holds no waveform")
    times, ramp, upper, lower = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    windows = []
    step_starts = np.concatenate(([0.0], np.cumsum(STEP_DURATIONS_S)[:-1]))
    for volts, step_start, duration in zip(FORCE_STEPS_V, step_starts, STEP_DURATIONS_S):
        start = step_start + WINDOW_START_S
        inside = (times >= start) & (times < step_start + duration - WINDOW_END_MARGIN_S)
        upper_at = crossing_levels(times[inside], ramp[inside], upper[inside], +1)
        lower_at = crossing_levels(times[inside], ramp[inside], lower[inside], -1)
        if upper_at.size < 5 or lower_at.size < 5:
            raise MeasureError(f"too few crossings at {volts} V")
        windows.append(upper_at.mean() - lower_at.mean())
        print(f"window_{step_name(volts)}_mv = {1e3 * windows[-1]:.3f}")
    print(f"window_change_pct = {window_change_pct(windows):.4f}")


def startup(run_dir):
    data = np.loadtxt(os.path.join(run_dir, "osc_startup.txt"), ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 100:
        raise MeasureError("osc_startup.txt holds no waveform")
    edges = rising_edges(data[:, 0], data[:, 1], 0.6)
    print(f"startup_us = {settle_time(edges) * 1e6:.4f}")


if __name__ == "__main__":
    benches = {"force_lin": force_lin, "startup": startup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: measure.py {'|'.join(benches)}")
    try:
        benches[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"measure.py {sys.argv[1]}: {error}")
