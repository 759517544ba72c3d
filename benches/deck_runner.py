import os
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
COUNTER_INCLUDE = ".include benches/cosim/counter.inc"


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
    return "\n".join([f"* run at {temp} C", *header_lines, f".temp {temp}",
                      f".include {netlist_path}", body])


class Runner:
    """Runs decks one after another, each in a folder of its own below the run folder."""

    def __init__(self, run_dir, header, netlist):
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.spiceinit = find_spiceinit(run_dir).read_text()

    @classmethod
    def from_environment(cls):
        """The runner of a command bench, from the folder, header and netlist that signoff gives it."""
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                   Path(os.environ["SIGNOFF_NETLIST"]).resolve())

    def run(self, name, deck, extra_lines=(), temp=27, includes=None):
        """includes maps an .include path of the deck to another file."""
        folder = self.run_dir / name
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        body = (ROOT / deck).read_text().split("\n", 1)[1]
        for path, replacement in (includes or {}).items():
            if f".include {path}\n" not in body:
                raise MeasureError(f"{deck} does not include {path}")
            body = body.replace(f".include {path}\n", f".include {replacement}\n")
        (folder / "run.sp").write_text(build_deck(self.header, self.netlist, "\n".join([*extra_lines, body]), temp))
        # ngspice's notes go to stderr, which would break printed lines if merged.
        with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=notes).returncode
        text = (folder / "run.log").read_text()
        if status != 0:
            raise MeasureError(f"ngspice failed in {folder / 'run.log'}")
        return folder, text
