import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import hv_gate_stress as stress  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hv_gates"
SEGMENTS = (("first", 0.0), ("second", 2e-9))


def devices_of(name):
    cells, top = stress.read_netlist((CASES / name).read_text())
    return stress.flatten(cells, top)


def write_raw(path, names, values, points=None):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0] if points is None else points}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


# NUMBERS
@pytest.mark.parametrize("text, value", [("0.6u", 0.6e-6), ("45U", 45e-6), ("2meg", 2e6), ("1.5k", 1500),
                                         ("3m", 3e-3), ("10", 10), ("1e-6", 1e-6), ("0.3p", 0.3e-12)])
def test_spice_numbers(text, value):
    assert stress.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "w=1u", "1..2u"])
def test_garbled_number_fails(text):
    with pytest.raises(MeasureError):
        stress.spice_number(text)


# NETLIST
def test_flatten_maps_ports_and_paths():
    devices, nets = devices_of("two_levels.spice")
    by_path = {device.path: device for device in devices}
    assert sorted(by_path) == ["XMS", "Xfirst.XMN", "Xfirst.XMP", "Xsecond.XMN", "Xsecond.XMP"]
    first_p = by_path["Xfirst.XMP"]
    assert first_p.kind == "pmos"
    assert first_p.nodes == {"d": "xdut.mid", "g": "pin", "s": "avdd", "b": "avdd"}
    second_n = by_path["Xsecond.XMN"]
    assert second_n.nodes == {"d": "pout", "g": "xdut.mid", "s": "0", "b": "0"}
    assert (first_p.w_um, first_p.l_um, first_p.fingers) == pytest.approx((2.5, 0.5, 1))
    assert by_path["XMS"].fingers == 2 and by_path["XMS"].l_um == pytest.approx(0.45)
    assert nets == ["avdd", "pin", "pout", "xdut.mid"]


def test_low_voltage_devices_are_not_listed():
    devices, _ = devices_of("two_levels.spice")
    assert all(device.kind in ("nmos", "pmos") for device in devices)
    assert not any(device.path.endswith("XML") for device in devices)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError):
        stress.read_netlist((CASES / "unclosed.spice").read_text())


def test_device_without_bulk_fails():
    with pytest.raises(MeasureError):
        devices_of("three_terminals.spice")


def test_netlist_without_devices_fails():
    cells, top = stress.read_netlist("Vsupply avdd 0 3.6\n")
    with pytest.raises(MeasureError):
        stress.flatten(cells, top)


# RAW FILE
def test_raw_file_round_trip(tmp_path):
    values = [[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 3.0, 0.5]]
    names, read = stress.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(xdut.mid)"], values))
    assert names == ["time", "a", "xdut.mid"]
    assert read[2, 1] == 3.0 and read[1, 2] == 2.5


def test_cut_off_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(MeasureError):
        stress.read_raw(path)


def test_text_file_is_not_a_raw_file(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        stress.read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, np.nan]])
    with pytest.raises(MeasureError):
        stress.read_raw(path)


# GATE STRESS
def inverter_run():
    device = stress.Device("XMP", "pmos", 2.5, 0.5, 1, {"d": "y", "g": "a", "s": "supply", "b": "supply"})
    names = ["time", "a", "y", "supply"]
    values = np.array([[0.0, 3.6, 0.0, 3.6],
                       [1e-9, 1.0, 3.6, 3.6],
                       [3e-9, -0.3, 3.6, 3.6],
                       [4e-9, 0.0, 3.6, 3.6]])
    return device, names, values


def test_gate_source_known_answer():
    device, names, values = inverter_run()
    result = stress.run_stress([device], names, values, "27 C", SEGMENTS)
    source = result[("XMP", "s")]
    assert source.volts == pytest.approx(3.9)
    assert source.where == "27 C, second, 0.003 us"
    assert result[("XMP", "d")].volts == pytest.approx(3.9)
    assert result[("XMP", "b")].volts == pytest.approx(3.9)


def test_gate_drain_sign_does_not_matter():
    device, names, values = inverter_run()
    values[:, 1] = [0.0, 1.0, 2.0, 3.6]
    values[:, 2] = [3.6, 0.5, 0.0, -0.2]
    result = stress.run_stress([device], names, values, "27 C", SEGMENTS)
    assert result[("XMP", "d")].volts == pytest.approx(3.8)
    assert result[("XMP", "s")].volts == pytest.approx(3.6)


def test_missing_node_fails():
    device, names, values = inverter_run()
    with pytest.raises(MeasureError):
        stress.run_stress([device], names[:3], values[:, :3], "27 C", SEGMENTS)


def test_stronger_in_both_orders():
    low = stress.Stress(3.2, "s", "low")
    high = stress.Stress(3.7, "d", "high")
    assert stress.stronger(low, high) is high
    assert stress.stronger(high, low) is high
    assert stress.stronger(None, low) is low


def test_worst_over_runs_in_both_orders():
    first = {("XMP", "s"): stress.Stress(3.6, "s", "hot")}
    second = {("XMP", "s"): stress.Stress(3.9, "s", "cold")}
    assert stress.worst_of([first, second])[("XMP", "s")].where == "cold"
    assert stress.worst_of([second, first])[("XMP", "s")].where == "cold"


def combined_for(volts_by_kind):
    device = stress.Device("XMN", "nmos", 10, 0.45, 2, {})
    combined = {}
    for kind, (source, drain) in volts_by_kind.items():
        combined[kind] = {("XMN", "s"): stress.Stress(source, "s", kind),
                          ("XMN", "d"): stress.Stress(drain, "d", kind),
                          ("XMN", "b"): stress.Stress(1.0, "b", kind)}
    return device, combined


def test_rows_pick_the_worse_terminal_and_kind():
    device, combined = combined_for({"modes": (3.4, 3.6), "ramp": (3.8, 3.1)})
    rows = stress.rows_between([device], combined, 3.3)
    assert len(rows) == 1
    assert rows[0].worst.volts == 3.8 and rows[0].worst.terminal == "s"
    assert rows[0].modes.volts == 3.6 and rows[0].ramp.volts == 3.8


def test_rating_and_near_miss_bands():
    device, combined = combined_for({"modes": (3.3, 2.0), "ramp": (1.0, 1.0)})
    assert stress.rows_between([device], combined, 3.3) == []
    assert len(stress.rows_between([device], combined, 3.0, 3.3)) == 1
    _, low = combined_for({"modes": (3.0, 2.0), "ramp": (1.0, 1.0)})
    assert stress.rows_between([device], low, 3.0, 3.3) == []


def test_short_device_is_marked():
    device, combined = combined_for({"modes": (3.6, 3.6), "ramp": (3.6, 3.6)})
    text = "\n".join(stress.rst_table("over", stress.rows_between([device], combined, 3.3)))
    assert "0.6, short" in text
    longer = stress.Device("XMN", "nmos", 10, 0.6, 2, {})
    text = "\n".join(stress.rst_table("over", stress.rows_between([longer], combined, 3.3)))
    assert "0.6, met" in text


# OSCILLATOR RUNNING
def square_wave(period, stop):
    times = np.arange(0, stop, period / 20)
    return times, np.where((times % period) < period / 2, 1.2, 0.0)


def test_running_oscillator_passes():
    times, osc = square_wave(50e-9, 1e-6)
    values = np.column_stack([times, osc])
    stress.check_running(["time", "osc"], values, "run", (("a", 0.0), ("b", 0.5e-6)), 1e-6, 1.2)


def test_oscillator_that_stops_fails():
    times, osc = square_wave(50e-9, 1e-6)
    osc[times > 0.6e-6] = 0.0
    values = np.column_stack([times, osc])
    with pytest.raises(MeasureError):
        stress.check_running(["time", "osc"], values, "run", (("a", 0.0), ("b", 0.5e-6)), 1e-6, 1.2)
