import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_runner import Runner  # noqa: E402
from measure import MeasureError, pick, read_figures  # noqa: E402

DECK = "benches/site_alternate.sp"
LINES = {"normal": 1e12, "grounded": 1.0}


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    runner = Runner(run_dir, header, netlist)

    # d_cosim cannot restart Icarus within one ngspice session, so each line
    # state gets a process of its own.
    figures = {}
    for line, resistance in LINES.items():
        _, log = runner.run(line, DECK, [f".param short_r={resistance:g}"])
        figures[line] = read_figures(log)

    for line in LINES:
        for name in ("site_count", "local_count", "site_named", "local_named", "local_mhz"):
            print(f"{line}_{name} = {pick(figures[line], name):g}")
    for line in LINES:
        if pick(figures[line], "site_named") != 1 or pick(figures[line], "local_named") != 0:
            raise MeasureError(f"count_site does not name the sites in the {line} run")
    normal, grounded = figures["normal"], figures["grounded"]
    print(f"local_shift_counts = {abs(pick(grounded, 'local_count') - pick(normal, 'local_count')):g}")
    print(f"local_shift_pct = {100 * (pick(grounded, 'local_mhz') / pick(normal, 'local_mhz') - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"site_alternate.py: {error}")
