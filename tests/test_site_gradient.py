import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import site_gradient  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases/site_gradient"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XCR"}


def test_every_device_but_plain_elements_runs_warmer():
    text = site_gradient.offset_copy((CASES / "cell.spice").read_text(), "snaptherm_ptat", "hot", 40)
    lines = devices(text)
    assert text.startswith(".subckt hot avdd vss vptat\n")
    assert lines["X1"].endswith("selft=0 dtemp=40")
    assert lines["X2"].endswith("ng=1 trise=40")
    assert lines["X3"].endswith("b=0 trise=40")
    assert lines["X4"].endswith("l=10u")
    assert lines["C5"].endswith("1f")
    assert lines["R6"].endswith("1e15")
    assert "other" not in text and text.rstrip().endswith(".ends")


def test_offset_follows_its_argument():
    text = site_gradient.offset_copy((CASES / "cell.spice").read_text(), "snaptherm_ptat", "cold", -15)
    assert devices(text)["X1"].endswith("dtemp=-15")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        site_gradient.offset_copy((CASES / "cell.spice").read_text(), "snaptherm_refs", "hot", 40)


def test_device_without_offset_fails():
    with pytest.raises(MeasureError, match="takes no offset"):
        site_gradient.offset_copy((CASES / "diode.spice").read_text(), "snaptherm_ptat", "hot", 40)
