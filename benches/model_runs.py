import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from measure import MeasureError, pick, read_figures  # noqa: E402
from deck_runner import Runner  # noqa: E402
from snaptherm import model  # noqa: E402

CORE_TEMPS_C = (-40, 27, 125)
SUPPLY_END_TEMPS_C = (-40, 30, 125)
# Each block run starts from the operating point of the one before it; the
# first starts from the sensor's settled start, which is near -20 C. At 110
# and 125 C Newton's method mostly fails from the neighbour's point, and gmin
# stepping takes 5 to 7 s for each analysis, while ngspice's own guess
# converges in about 1 s. Those two runs try their own guess first and fall
# back to the neighbour's where it fails, as it did in one ff_hot sample.
BLOCK_TEMPS_C = (-20, 0, 20, 27, 30, 50, 75, 100, 110, 125, -40)
BLOCK_NEIGHBOUR = {-40: -20, 0: -20, 20: 0, 27: 20, 30: 27, 50: 30, 75: 50, 100: 75, 110: 100, 125: 110}
OWN_GUESS_TEMPS_C = (110, 125)
BLOCK_POINT_VPTAT = 2
BLOCK_POINT_SITE = 12
# Forced core runs at each core temperature, far enough from vptat there to
# separate the fixed delay from the part that scales with the currents. The
# block runs' force transient ends on the step that the core run starts from.
FORCE_POINT_V = {-40: 1.0, 27: 1.4, 125: 1.0}
FORCE_STATE_US = {1.0: 2.5, 1.4: 3.6}
BLOCK_POINT = re.compile(r"^block_point\s+(.*)$")
TRANSFER_POINT = re.compile(r"^transfer_point\s+(.*)$")
SUPPLY_SLOPE = re.compile(r"^supply_slope\s+(.*)$")
NOISE_POINT = re.compile(r"^noise_point\s+(\S+)\s+(\S+)")
OP_NODE = re.compile(r"^(xsensor(?:\.[a-z0-9_]+){1,3}) = (\S+)$")
MIN_VPTAT_V = 0.3
RS_TEST_A = 100e-6


# BLOCK RUNS
def points(log, pattern, columns):
    rows = [[float(x) for x in match.group(1).split()] for match in map(pattern.match, log.splitlines()) if match]
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"the block runs printed no complete {pattern.pattern.split()[0][1:]} lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError("the block runs printed a value that is not a number")
    return table


def read_blocks(log, noise_log):
    """Block curves at 3.3 V, and at 3.0 and 3.6 V through the slope from the supply
    at three temperatures, as a parabola over temperature."""
    table = points(log, BLOCK_POINT, 13)
    if np.any(table[:, BLOCK_POINT_VPTAT] < MIN_VPTAT_V):
        raise MeasureError("the bandgap did not start in a block run")
    if np.any(table[:, BLOCK_POINT_SITE] < MIN_VPTAT_V):
        raise MeasureError("the site's core did not start in a block run")
    table = table[np.argsort(table[:, 0])]
    table[:, 10] = -table[:, 10]
    table[:, 11] = table[:, 11] / RS_TEST_A
    temps = table[:, 0]
    slopes = points(log, SUPPLY_SLOPE, 11)
    if slopes.shape[0] != 3:
        raise MeasureError("need the supply's slopes at three temperatures")
    slopes[:, 9] = -slopes[:, 9]

    def grid(column, slope_column=None):
        slope_column = column - 1 if slope_column is None else slope_column
        shift = np.polyval(np.polyfit(slopes[:, 0], slopes[:, slope_column], 2), temps)
        return np.array([table[:, column] + (supply - model.TRIM_SUPPLY_V) * shift for supply in model.SUPPLIES_V])

    transfer = points(log, TRANSFER_POINT, 6)
    force_temps = np.array(sorted(FORCE_POINT_V), dtype=float)
    steps = [transfer[transfer[:, 0] == temp] for temp in force_temps]
    if any(rows.shape[0] != 3 for rows in steps):
        raise MeasureError("need three force steps at each forced temperature")
    figures = read_figures(log)
    return model.Blocks(
        temps_c=temps, supplies_v=np.array(model.SUPPLIES_V),
        vptat=grid(2), vh=grid(3), vl=grid(4), vreg=grid(5),
        i_charge=grid(6), i_discharge=grid(7), i_cmp_h=grid(8), i_cmp_l=grid(9),
        vptat_site=grid(12, slope_column=10),
        rs_ohm=table[:, 11], cap_f=pick(figures, "cap_pf") * 1e-12,
        force_temps_c=force_temps,
        force_v=np.array([rows[:, 1] for rows in steps]),
        force_i_charge=np.array([rows[:, 2] for rows in steps]),
        noise_temps_c=np.array(CORE_TEMPS_C, dtype=float),
        vfb_noise_v=noise_at(log) * 1e-6,
        cmp_noise_v=noise_at(noise_log) * 1e-6,
    ), transfer


def noise_at(log):
    """Noise figures printed at each of the core runs' temperatures, in order."""
    noise = {float(m.group(1)): float(m.group(2)) for m in map(NOISE_POINT.match, log.splitlines()) if m}
    missing = [t for t in CORE_TEMPS_C if t not in noise or not np.isfinite(noise[t])]
    if missing:
        raise MeasureError(f"no noise figure at {missing} C")
    return np.array([noise[t] for t in CORE_TEMPS_C])


def starting_guess(state_file, skip=()):
    """.nodeset lines for every block node of an operating point that ngspice printed,
    or of the last point of an ASCII raw file."""
    text = state_file.read_text()
    if state_file.suffix == ".raw":
        nodes = last_point(text, state_file)
    else:
        nodes = [match.groups() for match in map(OP_NODE.match, text.splitlines()) if match]
    nodes = [(name, value) for name, value in nodes if not any(name.startswith(prefix) for prefix in skip)]
    if len(nodes) < 40:
        raise MeasureError(f"{state_file} holds no operating point")
    return [".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes[k:k + 6])
            for k in range(0, len(nodes), 6)]


def last_point(text, raw_file):
    """Node voltages of the last point of ngspice's ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{raw_file} is not an ASCII raw file") from error
    names = [lines[start + k].split()[1:3] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    points = len(numbers) // (count + 1)
    if points < 1 or len(numbers) != points * (count + 1):
        raise MeasureError(f"{raw_file} holds a cut-off record")
    last = numbers[-count:]
    nodes = [(name[2:-1] if name.startswith("v(") else name, value)
             for (name, kind), value in zip(names, last) if kind == "voltage"]
    return [(name, value) for name, value in nodes if OP_NODE.match(f"{name} = {value}")]


# CORE RUNS
def block_curve_window(blocks, temp):
    return (model.block_curve(blocks, blocks.vh, temp, model.TRIM_SUPPLY_V)
            - model.block_curve(blocks, blocks.vl, temp, model.TRIM_SUPPLY_V))


def core_point(runner, blocks, blocks_folder, temp, forced, currents):
    i_charge, i_discharge, i_cmp_h, i_cmp_l = (float(i) for i in currents)
    level = FORCE_POINT_V[temp] if forced else 0
    window = float(block_curve_window(blocks, temp))
    # third rising edge of osc, with room for 10 ns of loop delay a period
    period_guess = blocks.cap_f * window * (1 / i_charge + 1 / i_discharge) + 10e-9
    stop = 3.0 * period_guess + 15e-9
    params = f".param force_mode={int(forced)} force_level={level} tstop={stop:.4g}"
    op_file = blocks_folder / ("force_run.raw" if forced else "op_sensing.txt")
    name = f"core_{'force_' if forced else ''}{model.temp_label(temp)}"
    # the core run's own settled start covers the level-up shifter
    guess = starting_guess(op_file, skip=("xsensor.xlevel_up.",))
    _, log = runner.run(name, "benches/model/core_point.sp", [params, *guess], temp)
    figures = read_figures(log)
    return model.CorePoint(temp_c=float(temp), forced=forced, period_s=pick(figures, "period_ns") * 1e-9,
                           vh_cross=pick(figures, "vh_cross"), vl_cross=pick(figures, "vl_cross"),
                           i_charge=i_charge, i_discharge=i_discharge, i_cmp_h=i_cmp_h, i_cmp_l=i_cmp_l)


def started(log):
    """Whether a block run printed its point with both PTAT cores out of their zero-current state."""
    rows = [match.group(1).split() for match in map(BLOCK_POINT.match, log.splitlines()) if match]
    try:
        return len(rows) == 1 and min(float(rows[0][BLOCK_POINT_VPTAT]),
                                      float(rows[0][BLOCK_POINT_SITE])) >= MIN_VPTAT_V
    except (IndexError, ValueError):
        return False


def block_runs(runner):
    """Block runs at 3.3 V, each started from its neighbour's operating point or,
    at 110 and 125 C, first from ngspice's own guess."""
    folders, logs = {}, []
    for temp in BLOCK_TEMPS_C:
        level = FORCE_POINT_V.get(temp, 1.4)
        flags = (f".param run_temp={temp} supply_slopes={int(temp in SUPPLY_END_TEMPS_C)} "
                 f"force_points={int(temp in FORCE_POINT_V)} force_state_us={FORCE_STATE_US[level]} "
                 f"core_point={int(temp in CORE_TEMPS_C)}")
        name = f"model_blocks_{model.temp_label(temp)}"
        log = None
        if temp in OWN_GUESS_TEMPS_C:
            try:
                folders[temp], log = runner.run(name, "benches/model/blocks_dc.sp", [flags], temp)
            except MeasureError:
                log = None
            if log is not None and not started(log):
                log = None
        if log is None:
            if temp in BLOCK_NEIGHBOUR:
                guess = starting_guess(folders[BLOCK_NEIGHBOUR[temp]] / "op_sensing.txt")
            else:
                # The latch of the level-up shifter needs its own guess: without it
                # Newton's method failed at ss and -20 C.
                guess = [".include benches/settled_blocks.inc", ".include benches/settled_site.inc",
                         ".include benches/settled_level_up.inc"]
            folders[temp], log = runner.run(name, "benches/model/blocks_dc.sp", [flags, *guess], temp)
        logs.append(log)
    return folders, "\n".join(logs)


def characterise(run_dir, header, netlist):
    """Block runs and core runs at this corner and sample, fitted into the model."""
    runner = Runner(run_dir, header, netlist)
    folders, blocks_log = block_runs(runner)
    _, noise_log = runner.run("model_comparator_noise", "benches/model/comparator_noise.sp")
    blocks, transfer = read_blocks(blocks_log, noise_log)

    core_points = [core_point(runner, blocks, folders[temp], temp, False,
                              model.currents(blocks, temp, model.TRIM_SUPPLY_V)) for temp in CORE_TEMPS_C]
    for temp, level in FORCE_POINT_V.items():
        rows = transfer[transfer[:, 0] == temp]
        row = rows[np.argmin(np.abs(rows[:, 1] - level))]
        core_points.append(core_point(runner, blocks, folders[temp], temp, True, row[2:6]))
    return model.fit(blocks, core_points), core_points


def environment():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return run_dir, header, netlist


def main():
    sensor, points = characterise(*environment())
    for point in points:
        label = ("force_" if point.forced else "") + model.temp_label(point.temp_c)
        print(f"core_{label}_period_ns = {point.period_s * 1e9:.4f}")
        print(f"core_{label}_window_mv = {(point.vh_cross - point.vl_cross) * 1e3:.3f}")
    for name, value in model.figures(sensor).items():
        print(f"{name} = {value:.6g}")
    for name, value in model.curves(sensor).items():
        print(f"{name} = {value:.6g}")
    print("repeatability_3sigma_c, jitter_edge_ps, jitter_counts and input_noise_counts are estimates from .noise")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model_runs.py: {error}")
