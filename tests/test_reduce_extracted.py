import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import reduce_extracted as reduce  # noqa: E402

CASES = ROOT / "tests/cases/reduce_extracted"


def capacitors(text):
    return sorted(tuple(line.split()[1:4]) for line in text.splitlines() if line.startswith("C"))


def mos_lines(text):
    return [line.split() for line in text.splitlines() if "sg13_hv_nmos" in line]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_merge_with_source_and_drain_either_way_round():
    text, merged, _ = reduce.reduce_netlist((CASES / "cell.spice").read_text())
    assert merged == 1
    lines = mos_lines(text)
    assert len(lines) == 2
    merged_line = next(words for words in lines if params(words)["l"] == "1u")
    sizes = params(merged_line)
    assert merged_line[1:5] == ["out", "in", "vss", "vss"]
    assert float(sizes["w"]) == pytest.approx(4e-6)
    assert sizes["ng"] == "2"
    # X1 has its source on out, so its as joins the drain side of the merged device
    assert float(sizes["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert float(sizes["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(sizes["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert float(sizes["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert sizes["pre_layout"] == "0"


def test_other_length_stays_apart_and_dummy_is_left_out():
    text, _, _ = reduce.reduce_netlist((CASES / "cell.spice").read_text())
    assert any(params(words)["l"] == "2u" and params(words)["ng"] == "1" for words in mos_lines(text))
    assert "npn13g2" not in text
    assert "X4 out vss vss rppd l=2u w=1u b=0" in text


def test_coupling_capacitor_goes_to_ground_at_both_ends():
    text, _, split = reduce.reduce_netlist((CASES / "cell.spice").read_text(), "vss", ["avdd"])
    assert split == 1
    assert capacitors(text) == sorted([("in", "vss", "2.5f"), ("out", "vss", "2.5f"), ("out", "vss", "1f"),
                                       ("avdd", "in", "0.3f"), ("in", "0", "0.1f")])


def test_capacitors_stay_without_ground():
    text, _, split = reduce.reduce_netlist((CASES / "cell.spice").read_text())
    assert split == 0 and ("in", "out", "2.5f") in capacitors(text)


def test_net_order_does_not_matter():
    forward = (CASES / "cell.spice").read_text()
    backward = forward.replace("C0 in out 2.5f", "C0 out in 2.5f")
    assert capacitors(reduce.reduce_netlist(forward, "vss", ["avdd"])[0]) == \
        capacitors(reduce.reduce_netlist(backward, "vss", ["avdd"])[0])


def test_only_named_supplies_are_quiet():
    text, _, split = reduce.reduce_netlist((CASES / "cell.spice").read_text(), "vss", [])
    assert split == 2 and ("avdd", "vss", "0.3f") in capacitors(text)
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist((CASES / "cell.spice").read_text(), "vss", ["vdd"])


@pytest.mark.parametrize("case", ["unclosed", "no_ground_port", "short_capacitor", "short_mos", "no_area"])
def test_garbled_netlist_fails(case):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist((CASES / f"{case}.spice").read_text(), "vss", ["avdd"])


def test_device_without_nets_fails():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce_netlist(".subckt cell avdd vss\nX0 npn13g2\n.ends\n")


def test_command_refuses_a_netlist_without_fingers(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text(".subckt cell avdd vss a\nC0 a vss 1f\n.ends\n")
    with pytest.raises(SystemExit):
        reduce.main([str(source), str(tmp_path / "out.spice")])


def test_npn_units_lose_self_heating_unless_set():
    text, _, _ = reduce.reduce_netlist((CASES / "npn.spice").read_text())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == ["X0 out in vss vss npn13g2 nx=1 selft=0", "X1 out in vss vss npn13G2 Nx=1 selft=1"]
