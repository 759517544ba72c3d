import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_runner import Runner  # noqa: E402
from measure import MeasureError, drift_pct, pick, read_figures, rise_min  # noqa: E402
from model_runs import characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from snaptherm import counts as counter, model  # noqa: E402
from snaptherm.model import temp_label  # noqa: E402

CONVERSION_S = counter.window_s(100)
SUPPLY_POINTS = ("a", "b", "c")
REFERENCE_TEMP_C = 27
REFERENCE_SUPPLY_V = 3.3


def supply_label(volts):
    decivolts = round(volts * 10)
    return f"{decivolts // 10}v{decivolts % 10}"


# FIGURES FROM THE RUNS
def sweep_figures(figures_by_temp, sensor):
    counts = {temp: pick(figures, "count") for temp, figures in figures_by_temp.items()}
    for temp, count in counts.items():
        print(f"count_{temp_label(temp)}c = {count:.0f}")
    print(f"rise_min = {rise_min(counts):.0f}")

    # model at the same corner and supply, mean count over the oscillator's phase
    supply = float(os.environ["SIGNOFF_VDD"])
    modelled = {temp: model.conversion_count(sensor, temp, supply, CONVERSION_S) for temp in counts}
    for temp, count in modelled.items():
        print(f"model_count_{temp_label(temp)}c = {count:.2f}")
    print(f"error_counts = {max(abs(counts[t] - modelled[t]) for t in counts):.3f}")


def drift_figures(figures_by_temp, sensor):
    points = []
    for temp, figures in figures_by_temp.items():
        for point in SUPPLY_POINTS:
            supply = pick(figures, f"supply_{point}_v")
            freq = pick(figures, f"freq_{point}_mhz")
            points.append((temp, supply, freq))
            print(f"freq_{temp_label(temp)}c_{supply_label(supply)}_mhz = {freq:.5f}")
    print(f"drift_pct = {drift_from_points(points):.4f}")

    # force-mode gain g(T) at 3.3 V, its 40 C steps and the model's g
    at_reference = {temp: freq for temp, supply, freq in points if abs(supply - REFERENCE_SUPPLY_V) < 0.05}
    gain = {temp: at_reference[temp] / at_reference[REFERENCE_TEMP_C] for temp in at_reference}
    steps = [gain[temp + model.GRADIENT_C] / gain[temp] - 1 for temp in gain if temp + model.GRADIENT_C in gain]
    if not steps:
        raise MeasureError("no two temperatures of the run are 40 C apart")
    worst_diff = 0.0
    for temp, value in gain.items():
        modelled = float(model.force_gain(sensor, temp, REFERENCE_SUPPLY_V))
        worst_diff = max(worst_diff, abs(modelled - value))
        print(f"gain_{temp_label(temp)}c_pct = {100 * (value - 1):.4f}")
        print(f"model_gain_{temp_label(temp)}c_pct = {100 * (modelled - 1):.4f}")
    print(f"gain_step_pct = {100 * max(abs(step) for step in steps):.4f}")
    print(f"gain_model_diff_pct = {100 * worst_diff:.4f}")


def drift_from_points(points):
    """Drift of every (temp, supply, freq) point from the one at 27 C and 3.3 V."""
    reference = [freq for temp, supply, freq in points
                 if temp == REFERENCE_TEMP_C and abs(supply - REFERENCE_SUPPLY_V) < 0.05]
    if len(reference) != 1:
        raise MeasureError("need exactly one point at 27 C and 3.3 V")
    return drift_pct([freq for _, _, freq in points], reference[0])


BENCHES = {
    "sweep": ("benches/conversion.sp", (-40, 27, 125), sweep_figures),
    "force_drift": ("benches/force_drift.sp", (-40, 0, 27, 85, 125), drift_figures),
}


def main(bench):
    deck, temps, report = BENCHES[bench]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    runner = Runner(run_dir, header, netlist)

    # d_cosim cannot restart Icarus within one ngspice session, so each
    # temperature gets a process of its own. They run one after another: the
    # sign-off already runs a bench on every core, and side by side they loaded
    # 8 cores to 18 and more.
    figures_by_temp = {}
    for temp in temps:
        _, log = runner.run(f"temp_{temp_label(temp)}", deck, temp=temp)
        figures_by_temp[temp] = read_figures(log)

    sensor, _ = characterise(run_dir, header, netlist)
    report(figures_by_temp, sensor)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: temperature_runs.py {'|'.join(BENCHES)}")
    try:
        main(sys.argv[1])
    except (MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        sys.exit(f"temperature_runs.py {sys.argv[1]}: {error}")
