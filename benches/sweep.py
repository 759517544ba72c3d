import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, pick, read_figures, rise_min  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPS_C = (-40, 27, 125)
COUNTER_INCLUDE = ".include benches/cosim/counter.inc"


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def find_spiceinit(run_dir):
    for parent in [run_dir, *run_dir.parents]:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise MeasureError("no .spiceinit from signoff above the run folder")


def build_deck(header, netlist_path, body, temp):
    header_lines = [line for line in header.splitlines() if not line.lower().startswith(".temp")]
    counter = (ROOT / "benches/cosim/counter.inc").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(COUNTER_INCLUDE, counter)
    return "\n".join([f"* conversion at {temp} C", *header_lines, f".temp {temp}",
                      f".include {netlist_path}", body])


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    body = (ROOT / "benches/conversion.sp").read_text().split("\n", 1)[1]
    spiceinit = find_spiceinit(run_dir).read_text()

    # d_cosim cannot restart Icarus within one ngspice session, so every
    # temperature runs the conversion deck in a process of its own.
    jobs = {}
    for temp in TEMPS_C:
        folder = run_dir / f"temp_{temp_label(temp)}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "run.sp").write_text(build_deck(header, netlist, body, temp))
        log = open(folder / "run.log", "w")
        jobs[temp] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), folder)

    counts = {}
    for temp, (process, folder) in jobs.items():
        if process.wait() != 0:
            raise MeasureError(f"ngspice failed at {temp} C, see {folder / 'run.log'}")
        counts[temp] = pick(read_figures((folder / "run.log").read_text()), "count")
        print(f"count_{temp_label(temp)}c = {counts[temp]:.0f}")
    print(f"rise_min = {rise_min(counts):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"sweep.py: {error}")
