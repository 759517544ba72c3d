import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, rising_edges  # noqa: E402
from deck_runner import Runner  # noqa: E402

RATED_GATE_V = 3.3
NEAR_MISS_V = 3.0
RATED_LENGTH_UM = {"nmos": 0.6, "pmos": 0.5}
HV_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
TERMINALS = ("d", "g", "s", "b")
TERMINAL_NAMES = {"s": "gate-source", "d": "gate-drain", "b": "gate-bulk"}
RUN_KINDS = ("modes", "ramp")

TEMPS_C = (125, -40)
MODE_DECK = "benches/explore/hv_gates.sp"
RAMP_DECK = "benches/explore/hv_gates_ramp.sp"
FORCE_ON_S = 0.6e-6
FORCE_LOW_S = 1.6e-6
FORCE_OFF_S = 2.6e-6
MODE_STOP_S = 3.1e-6
RAMP_STOP_S = 4.0e-6
MODE_SEGMENTS = (("sensing", 0.0), ("force 1.4 V", FORCE_ON_S - 50e-9),
                 ("force 0.7 V", FORCE_LOW_S), ("sensing after force", FORCE_OFF_S))
RAMP_SEGMENTS = (("supply ramp", 0.0),)
MIN_EDGES = 3
PARALLEL_RUNS = 2
RAW_FILE = "hv_gates.raw"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


# NETLIST
def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_netlist(text):
    """Subcircuits as name -> (ports, instances), and the instances outside any subcircuit."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if not positional:
                raise MeasureError(f"instance {words[0]} names no subcircuit")
            instance = Instance(words[0], [n.lower() for n in positional[:-1]], positional[-1].lower(), params)
            (top if current is None else cells[current][1]).append(instance)
    if current is not None:
        raise MeasureError(f"subcircuit {current} is not closed")
    return cells, top


@dataclass
class Device:
    path: str
    kind: str
    w_um: float
    l_um: float
    fingers: int
    nodes: dict


def flatten(cells, top):
    """Every sg13_hv device below the top-level instances, with its nodes as ngspice names them."""
    devices, nets = [], set()

    def walk(instance, prefix, shown, mapping):
        ports, children = cells[instance.model]
        if len(ports) != len(instance.nodes):
            raise MeasureError(f"{instance.name} gives {len(instance.nodes)} nodes to {instance.model}")
        here = f"{prefix}{instance.name.lower()}"
        local = dict(zip(ports, (mapping(node) for node in instance.nodes)))

        def name_of(node):
            return "0" if node == "0" else local.get(node, f"{here}.{node}")

        for child in children:
            nets.update(name_of(node) for node in child.nodes)
            child_shown = f"{shown}{child.name}"
            if child.model in HV_MODELS:
                if len(child.nodes) != 4:
                    raise MeasureError(f"{child_shown} has {len(child.nodes)} nodes")
                for key in ("w", "l"):
                    if key not in child.params:
                        raise MeasureError(f"{child_shown} has no {key}")
                devices.append(Device(
                    path=child_shown, kind=HV_MODELS[child.model],
                    w_um=spice_number(child.params["w"]) * 1e6, l_um=spice_number(child.params["l"]) * 1e6,
                    fingers=int(spice_number(child.params.get("ng", "1"))),
                    nodes=dict(zip(TERMINALS, (name_of(node) for node in child.nodes)))))
            elif child.model in cells:
                walk(child, f"{here}.", f"{child_shown}.", name_of)

    for instance in top:
        if instance.model in cells:
            nets.update(instance.nodes)
            walk(instance, "", "", lambda node: node)
    nets.discard("0")
    if not devices:
        raise MeasureError("no sg13_hv device below the top level")
    return devices, sorted(nets)


# RAW FILE
def read_raw(path):
    """Names and values of ngspice's binary raw file, one row per time point."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    start = data.find(marker)
    if start < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    lines = data[:start].decode("latin-1").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        first = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} has no complete header") from error
    if "complex" in flags:
        raise MeasureError(f"{path} holds complex data")
    names = [lines[first + k].split()[1].lower() for k in range(count)]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    values = np.frombuffer(data[start + len(marker):], dtype="<f8")
    if points < 2 or values.size != points * count:
        raise MeasureError(f"{path} holds a cut-off record")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not a number")
    if names[0] != "time":
        raise MeasureError(f"{path} is not a transient run")
    return names, values


# GATE STRESS
@dataclass
class Stress:
    volts: float
    terminal: str
    where: str


def stronger(first, second):
    if first is None:
        return second
    if second is None:
        return first
    return second if second.volts > first.volts else first


def segment_at(segments, time):
    label = segments[0][0]
    for name, start in segments:
        if time >= start:
            label = name
    return label


def run_stress(devices, names, values, run_label, segments):
    """Largest gate-to-terminal voltage of every device in one run, per terminal."""
    index = {name: k for k, name in enumerate(names)}
    time = values[:, 0]

    def trace(node):
        if node == "0":
            return np.zeros_like(time)
        if node not in index:
            raise MeasureError(f"node {node} missing from the run {run_label}")
        return values[:, index[node]]

    result = {}
    for device in devices:
        gate = trace(device.nodes["g"])
        for terminal in ("s", "d", "b"):
            gap = np.abs(gate - trace(device.nodes[terminal]))
            k = int(np.argmax(gap))
            where = f"{run_label}, {segment_at(segments, time[k])}, {time[k] * 1e6:.3f} us"
            result[(device.path, terminal)] = Stress(float(gap[k]), terminal, where)
    return result


def worst_of(runs):
    combined = {}
    for result in runs:
        for key, stress in result.items():
            combined[key] = stronger(combined.get(key), stress)
    return combined


def channel_worst(combined, device):
    """The larger of the gate-source and gate-drain stress of a device."""
    return stronger(combined[(device.path, "s")], combined[(device.path, "d")])


def check_running(names, values, run_label, segments, stop_s, dvdd):
    """The oscillator must run in the second half of every segment."""
    if "osc" not in names:
        raise MeasureError(f"osc missing from the run {run_label}")
    edges = rising_edges(values[:, 0], values[:, names.index("osc")], dvdd / 2)
    bounds = [start for _, start in segments[1:]] + [stop_s]
    for (label, start), end in zip(segments, bounds):
        middle = (start + end) / 2
        found = np.count_nonzero((edges >= middle) & (edges < end))
        if found < MIN_EDGES:
            raise MeasureError(f"osc made {found} rising edges in the second half of {label}, {run_label}")


# TABLES
@dataclass
class Row:
    device: Device
    worst: Stress
    modes: Stress
    ramp: Stress
    bulk: Stress


def device_worst(combined, device):
    return stronger(*(channel_worst(combined[kind], device) for kind in RUN_KINDS))


def rows_between(devices, combined, low, high=None):
    """Devices whose larger gate-source or gate-drain stress lies above low, up to high."""
    rows = []
    for device in devices:
        by_kind = {kind: channel_worst(combined[kind], device) for kind in RUN_KINDS}
        worst = device_worst(combined, device)
        if worst.volts > low and (high is None or worst.volts <= high):
            bulk = stronger(combined["modes"][(device.path, "b")], combined["ramp"][(device.path, "b")])
            rows.append(Row(device, worst, by_kind["modes"], by_kind["ramp"], bulk))
    return sorted(rows, key=lambda row: -row.worst.volts)


def rated(device):
    return device.l_um >= RATED_LENGTH_UM[device.kind] - 1e-9


def rst_table(title, rows):
    if not rows:
        return [f"{title}: none.", ""]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 20 12 9 8 10 21 7 7 6", "",
             "   * - Device", "     - Type, W/L (um)", "     - Rated L (um)", "     - Largest (V)",
             "     - Between", "     - Where", "     - Modes (V)", "     - Ramp (V)", "     - Bulk (V)"]
    for row in rows:
        device = row.device
        verdict = "met" if rated(device) else "short"
        lines += [f"   * - ``{device.path}``", f"     - {device.kind}, {device.w_um:g}/{device.l_um:g}",
                  f"     - {RATED_LENGTH_UM[device.kind]:g}, {verdict}", f"     - {row.worst.volts:.3f}",
                  f"     - {TERMINAL_NAMES[row.worst.terminal]}", f"     - {row.worst.where}",
                  f"     - {row.modes.volts:.3f}", f"     - {row.ramp.volts:.3f}", f"     - {row.bulk.volts:.3f}"]
    return lines + [""]


def listing(devices, combined, conditions):
    over = rows_between(devices, combined, RATED_GATE_V)
    near = rows_between(devices, combined, NEAR_MISS_V, RATED_GATE_V)
    text = [conditions,
            f"The kit rates sg13_hv at {RATED_GATE_V:g} V of gate voltage for L of at least "
            f"{RATED_LENGTH_UM['nmos']:g} um (NMOS) or {RATED_LENGTH_UM['pmos']:g} um (PMOS). "
            "Largest is the highest gate-to-source or gate-to-drain voltage over all runs, and Where gives "
            "its run, mode and time. Modes is the highest over the mode runs and Ramp over the supply "
            "ramps. Bulk is the highest gate-to-bulk voltage.", ""]
    text += rst_table(f"sg13_hv devices above {RATED_GATE_V:g} V", over)
    text += rst_table(f"sg13_hv devices from {NEAR_MISS_V:g} to {RATED_GATE_V:g} V", near)
    return "\n".join(text), over, near


# RUNS
@dataclass
class Run:
    name: str
    kind: str
    deck: str
    params: str
    temp: int
    segments: tuple
    stop_s: float


def runs_to_make():
    mode = (f".param force_on={FORCE_ON_S:g} force_low={FORCE_LOW_S:g} force_off={FORCE_OFF_S:g} "
            f"tstop={MODE_STOP_S:g}")
    ramp = f".param tstop={RAMP_STOP_S:g}"
    runs = [Run(f"modes_{temp}", "modes", MODE_DECK, mode, temp, MODE_SEGMENTS, MODE_STOP_S) for temp in TEMPS_C]
    runs += [Run(f"ramp_{temp}", "ramp", RAMP_DECK, ramp, temp, RAMP_SEGMENTS, RAMP_STOP_S) for temp in TEMPS_C]
    return runs


def save_lines(nets):
    return [".save " + " ".join(f"v({net})" for net in nets[k:k + 8]) for k in range(0, len(nets), 8)]


def main(out_file):
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    process = os.environ["SIGNOFF_PROCESS"]
    supply = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    deck_text = "\n".join(Path(ROOT / name).read_text() for name in ("circuits/snaptherm_bandgap.spice", "circuits/snaptherm.spice", MODE_DECK))
    cells, top = read_netlist(netlist.read_text() + "\n" + deck_text)
    devices, nets = flatten(cells, [instance for instance in top if instance.model == "snaptherm"])
    saves = save_lines(["osc", *nets])

    runner = Runner(run_dir, header, netlist)

    def simulate(run):
        folder, _ = runner.run(run.name, run.deck, [run.params, *saves], temp=run.temp)
        label = f"{run.temp} C"
        names, values = read_raw(folder / RAW_FILE)
        check_running(names, values, f"{run.name} at {label}", run.segments, run.stop_s, dvdd)
        result = run_stress(devices, names, values, label, run.segments)
        (folder / RAW_FILE).unlink()
        return run.kind, result

    # Two runs side by side, each on one thread.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(simulate, runs_to_make()))
    combined = {kind: worst_of([result for run_kind, result in results if run_kind == kind]) for kind in RUN_KINDS}

    temps = " and ".join(f"{temp} C" for temp in TEMPS_C)
    conditions = (f"Every sg13_hv device of the sensor was simulated at the {process} corner with {supply:g} V "
                  f"on avdd and {dvdd:g} V on dvdd, at {temps}, with every block on its schematic. Each "
                  "temperature has a mode run and a supply ramp. The mode run goes from sensing (force pin at "
                  "0 V) to force mode at 1.4 V and at 0.7 V and back to sensing, and the supply ramp takes "
                  f"avdd from 0 V in 1 us and runs to {RAMP_STOP_S * 1e6:g} us.")
    text, over, near = listing(devices, combined, conditions)
    out_file.parent.mkdir(parents=True, exist_ok=True)
    out_file.write_text(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"hv_devices = {len(devices)}")
    print(f"devices_over_rating = {len(over)}")
    print(f"devices_over_rating_in_modes = {sum(row.modes.volts > RATED_GATE_V for row in over)}")
    print(f"short_devices_over_rating = {sum(not rated(row.device) for row in over)}")
    print(f"devices_near_rating = {len(near)}")
    print(f"largest_gate_v = {max(device_worst(combined, device).volts for device in devices):.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hv_gate_stress.py OUTPUT.rst")
    try:
        main(ROOT / sys.argv[1])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"hv_gate_stress.py: {error}")
