#!/usr/bin/env python3

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: datasheet_plots.py SPEC_DIR OUT_DIR"
CORNERS = ("tt", "ss_cold", "ff_hot")
LABELS = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 3.0 V, -40 C", "ff_hot": "ff_hot, 3.6 V, 125 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CURVE = re.compile(r"^curve_(count|error)_(m?)(\d+)c(?:_c)?$")
FORCE = re.compile(r"^freq_(\d)v(\d\d)_mhz$")
SITE_CURVE = re.compile(r"^site_curve_(\d+)_(m?)(\d+)c_c$")
SITE_STYLES = {0: "-", 20: "--", 40: ":"}


class PlotError(Exception):
    pass


def figures(log):
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def curve(values, kind):
    points = []
    for name, value in values.items():
        match = CURVE.match(name)
        if match and match.group(1) == kind:
            temp = float(match.group(3)) * (-1 if match.group(2) else 1)
            points.append((temp, value))
    if len(points) < 10:
        raise PlotError(f"no curve_{kind} figures in the model's log")
    return [p[0] for p in sorted(points)], [p[1] for p in sorted(points)]


def sample_logs(spec, corner):
    logs = sorted(spec.glob(f"model/{corner}_sample_*/command.log"))
    if not logs:
        raise PlotError(f"no mismatch samples of the model at {corner}")
    return logs


def force_curve(log):
    points = []
    for name, value in figures(log).items():
        match = FORCE.match(name)
        if match:
            points.append((int(match.group(1)) + int(match.group(2)) / 100, value))
    if len(points) < 2:
        raise PlotError(f"no force steps in {log}")
    points.sort()
    return [p[0] for p in points], [p[1] for p in points]


def new_plot():
    return plt.subplots(figsize=(5.0, 3.4), dpi=100)


def finish(fig, axes, labels, path, legend_size=None):
    """Axis labels and title, grid and legend, and the PNG."""
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=legend_size)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_count(spec, out):
    fig, axes = new_plot()
    for corner in CORNERS:
        temps, count = curve(figures(spec / "model" / corner / "command.log"), "count")
        axes.plot(temps, count, color=COLOURS[corner], label=corner)
    finish(fig, axes, ("temperature (C)", "count in 100 us", "Count against temperature at 3.3 V (model)"),
           out / "datasheet_count.png")


def plot_trim(spec, out):
    fig, axes = new_plot()
    for corner in CORNERS:
        for index, log in enumerate(sample_logs(spec, corner)):
            temps, error = curve(figures(log), "error")
            axes.plot(temps, error, color=COLOURS[corner], alpha=0.6, lw=1,
                      label=corner if index == 0 else None)
    axes.axhline(0, color="black", lw=0.5)
    # the limits of rows trim_error_cold (-40 to 30 C) and trim_error_hot (30 to 125 C)
    for sign in (-1, 1):
        axes.plot([-40, 30, 30, 125], [10 * sign, 10 * sign, 2.5 * sign, 2.5 * sign],
                  color="grey", lw=0.8, ls="--")
    axes.set_ylim(-12, 12)
    finish(fig, axes, ("temperature (C)", "error after trim (C)", "Error after 30/110 C trim, 3.3 V (model)"),
           out / "datasheet_trim_error.png")


def site_curves(values):
    curves = {}
    for name, value in values.items():
        match = SITE_CURVE.match(name)
        if match:
            temp = float(match.group(3)) * (-1 if match.group(2) else 1)
            curves.setdefault(int(match.group(1)), []).append((temp, value))
    if sorted(curves) != sorted(SITE_STYLES):
        raise PlotError("no site_curve figures for the macro 0, 20 and 40 C below the site in the model's log")
    return {offset: sorted(points) for offset, points in curves.items()}


def plot_site(spec, out):
    fig, axes = new_plot()
    for corner in CORNERS:
        for offset, points in site_curves(figures(spec / "model" / corner / "command.log")).items():
            axes.plot([p[0] for p in points], [p[1] for p in points], color=COLOURS[corner], ls=SITE_STYLES[offset],
                      lw=1, label=f"{corner}, macro {offset} C below" if offset else f"{corner}, macro beside")
    axes.axhline(0, color="black", lw=0.5)
    # the limits of rows site_trim_error_cold and site_trim_error_hot
    for sign in (-1, 1):
        axes.plot([-40, 30, 30, 125], [10 * sign, 10 * sign, 2.5 * sign, 2.5 * sign],
                  color="grey", lw=0.8, ls="--")
    axes.set_ylim(-5, 5)
    finish(fig, axes, ("site temperature (C)", "site error after trim (C)",
                       "Site error after its 30/110 C trim, 3.3 V (model)"), out / "datasheet_site_error.png",
           legend_size=6)


def plot_force(spec, out):
    fig, axes = new_plot()
    for corner in CORNERS:
        volts, freq = force_curve(spec / "force_lin" / corner / "run.log")
        axes.plot(volts, freq, marker="o", ms=3, color=COLOURS[corner], label=LABELS[corner])
    finish(fig, axes, ("force voltage (V)", "oscillator frequency (MHz)",
                       "Force mode at each corner (schematic, extracted core)"),
           out / "datasheet_force.png")


def main(argv):
    if len(argv) != 3:
        sys.exit(USAGE)
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_count(spec, out)
        plot_trim(spec, out)
        plot_force(spec, out)
        plot_site(spec, out)
    except (PlotError, ValueError) as error:
        sys.exit(f"datasheet_plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
