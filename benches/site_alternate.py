import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_runner import Runner  # noqa: E402
from measure import MeasureError, pick, read_figures  # noqa: E402

DECK = "benches/site_alternate.sp"
LINES = {"normal": 1e12, "grounded": 1.0}


def main():
    runner = Runner.from_environment()

    # d_cosim cannot restart Icarus within one ngspice session, so each line
    # state gets a process of its own. The two run side by side, because this
    # bench is the longest of the configuration.
    with ThreadPoolExecutor(max_workers=len(LINES)) as pool:
        runs = {line: pool.submit(runner.run, line, DECK, [f".param short_r={resistance:g}"])
                for line, resistance in LINES.items()}
        figures = {line: read_figures(run.result()[1]) for line, run in runs.items()}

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
