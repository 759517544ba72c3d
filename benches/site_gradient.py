import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_runner import ROOT, Runner  # noqa: E402
from measure import MeasureError, pick, read_figures  # noqa: E402
from model_runs import characterise  # noqa: E402

sys.path.insert(0, str(ROOT))
from snaptherm import model  # noqa: E402

DECK = "benches/site_gradient.sp"
TOP = "circuits/snaptherm.spice"
MACRO_TEMP_C = 85
SITE_OFFSET_C = 40
# Instance parameters that raise one device above the circuit's temperature
OFFSET_PARAMETER = {"npn13g2": "dtemp", "sg13_hv_nmos": "trise", "sg13_hv_pmos": "trise", "rppd": "trise"}
UNCHANGED = ("cap_cmim",)


def offset_copy(netlist, cell, name, offset_c):
    """The subcircuit cell of netlist, renamed to name, with every device offset_c warmer.

    Plain R and C elements are copied as they are, since they carry no
    temperature coefficient."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    lines = []
    offsets = 0
    for line in match.group(0).splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            line = line.replace(words[1], name, 1)
        elif keyword.startswith("x"):
            model = next((word.lower() for word in words[1:] if "=" not in word and
                          word.lower() in (*OFFSET_PARAMETER, *UNCHANGED)), None)
            if model is None:
                raise MeasureError(f"no known device model on line: {line}")
            if model in OFFSET_PARAMETER:
                line = f"{line.rstrip()} {OFFSET_PARAMETER[model]}={offset_c:g}"
                offsets += 1
        elif keyword and keyword[0] in "qmd":
            raise MeasureError(f"a device that takes no offset here: {line}")
        lines.append(line)
    if offsets == 0:
        raise MeasureError(f"{cell} has no device to offset")
    return "\n".join(lines) + "\n"


def hot_site_top(folder, netlist):
    """The top level with the site's core replaced by a copy SITE_OFFSET_C warmer."""
    top = (ROOT / TOP).read_text()
    site = re.compile(r"^(Xsite\s.*\s)snaptherm_ptat\s*$", re.MULTILINE)
    if len(site.findall(top)) != 1:
        raise MeasureError(f"{TOP} has no single Xsite instance of snaptherm_ptat")
    top = site.sub(r"\1snaptherm_ptat_hot", top)
    top = top.replace(".include snaptherm_bandgap.spice", f".include {ROOT / 'circuits/snaptherm_bandgap.spice'}")
    path = folder / "snaptherm_site_hot.spice"
    path.write_text(offset_copy(netlist, "snaptherm_ptat", "snaptherm_ptat_hot", SITE_OFFSET_C) + top)
    return path


def main():
    runner = Runner.from_environment()

    top = hot_site_top(runner.run_dir, runner.netlist.read_text())
    _, log = runner.run("hot_site", DECK, temp=MACRO_TEMP_C, includes={TOP: top})
    figures = read_figures(log)
    local, site = pick(figures, "local_mhz"), pick(figures, "site_mhz")
    print(f"local_mhz = {local:.5f}")
    print(f"site_hot_mhz = {site:.5f}")
    print(f"site_hot_pct = {100 * (site / local - 1):.4f}")

    # the model's site reading at the same temperatures and the run's supply
    sensor, _ = characterise(runner.run_dir, runner.header, runner.netlist)
    supply = float(os.environ["SIGNOFF_VDD"])
    site_c = MACRO_TEMP_C + SITE_OFFSET_C
    modelled = (model.site_frequency_hz(sensor, site_c, MACRO_TEMP_C, supply)
                / model.frequency_hz(sensor, MACRO_TEMP_C, supply))
    print(f"model_site_hot_pct = {100 * (modelled - 1):.4f}")
    print(f"model_diff_pct = {100 * (modelled / (site / local) - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        sys.exit(f"site_gradient.py: {error}")
