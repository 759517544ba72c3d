import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from snaptherm import model  # noqa: E402

TEMPS_C = np.array([-40.0, -20, 0, 20, 30, 50, 75, 100, 110, 125])
CAP_F = 2.5e-12
WINDOW_V = 0.5
R_OHM = 20e3
F27_HZ = 20e6


def ideal_blocks(vptat_27=None):
    """A sensor with PTAT input, constant window, no Rs and no delay: f = F27 T / 300.15 K."""
    # P = 2 C W / I with I = Vptat / R, so Vptat(27 C) = 2 C W R F27
    vptat_27 = 2 * CAP_F * WINDOW_V * R_OHM * F27_HZ if vptat_27 is None else vptat_27
    vptat = vptat_27 * (TEMPS_C + model.ZERO_C_K) / (27 + model.ZERO_C_K)
    rows = np.tile(vptat, (3, 1))
    current = rows / R_OHM
    return model.Blocks(
        temps_c=TEMPS_C, supplies_v=np.array(model.SUPPLIES_V),
        vptat=rows, vh=np.full_like(rows, 1.0 + WINDOW_V), vl=np.full_like(rows, 1.0), vreg=np.full_like(rows, 2.72),
        i_charge=current, i_discharge=current, i_cmp_h=2 * current, i_cmp_l=2 * current,
        rs_ohm=np.zeros_like(TEMPS_C), cap_f=CAP_F,
        force_v=np.array([0.7, 1.0, 1.4]), force_i_charge=(np.array([0.7, 1.0, 1.4]) - 0.01) / R_OHM,
        noise_temps_c=np.array([-40.0, 27, 125]), vfb_noise_v=np.zeros(3), cmp_noise_v=np.zeros(3))


def ideal_sensor():
    return model.Sensor(ideal_blocks(), 0.0, np.zeros(3), np.zeros(3), np.zeros(3))


def point(blocks, temp, forced, fixed_s, charge_of):
    """A core run made by the model's own equation, for the fit to recover."""
    scale = 1.4 if forced else 1.0
    i_charge, i_discharge, i_cmp_h, i_cmp_l = (scale * float(i) for i in model.currents(blocks, temp, 3.3))
    period = (model.ramp_time(blocks.cap_f, WINDOW_V + 0.002, 0.0, i_charge, i_discharge)
              + model.loop_delay(fixed_s, charge_of(temp), i_cmp_h, i_cmp_l))
    return model.CorePoint(temp, forced, period, 1.0 + WINDOW_V + 0.003, 1.001, i_charge, i_discharge, i_cmp_h, i_cmp_l)


# PERIOD EQUATIONS
def test_ramp_time_known_answers():
    # 2.5 pF, 0.5 V, 50 uA each way: 2 x 25 ns
    assert model.ramp_time(2.5e-12, 0.5, 0.0, 50e-6, 50e-6) == pytest.approx(50e-9, rel=1e-12)
    # 1 kOhm steps the ramp by 1k x 100 uA = 0.1 V at each turn, leaving 0.4 V
    assert model.ramp_time(2.5e-12, 0.5, 1e3, 50e-6, 50e-6) == pytest.approx(40e-9, rel=1e-12)
    # 25 uA charge, 50 uA discharge: 2.5 pF x 0.5 V x (40000 + 20000) / A
    assert model.ramp_time(2.5e-12, 0.5, 0.0, 25e-6, 50e-6) == pytest.approx(75e-9, rel=1e-12)


def test_ramp_time_symmetric_in_its_currents():
    assert model.ramp_time(2.5e-12, 0.5, 500.0, 40e-6, 60e-6) == pytest.approx(
        model.ramp_time(2.5e-12, 0.5, 500.0, 60e-6, 40e-6))


def test_loop_delay_known_answer():
    # 1 ns fixed, 0.1 pC over 100 uA twice: 1 ns + 2 ns
    assert model.loop_delay(1e-9, 1e-13, 100e-6, 100e-6) == pytest.approx(3e-9, rel=1e-12)


def test_ideal_sensor_is_ptat():
    sensor = ideal_sensor()
    assert model.frequency_hz(sensor, 27.0, 3.3) == pytest.approx(F27_HZ, rel=1e-9)
    assert model.frequency_hz(sensor, 125.0, 3.3) == pytest.approx(F27_HZ * 398.15 / 300.15, rel=1e-6)


# FIT TO THE CORE RUNS
def test_fit_recovers_delay_and_offsets():
    blocks = ideal_blocks()
    charge_of = lambda t: 1e-13 * (1 + 2e-3 * (t - 27) + 1e-5 * (t - 27) ** 2)
    runs = [point(blocks, t, False, 1.5e-9, charge_of) for t in (-40.0, 27.0, 125.0)]
    runs.append(point(blocks, 27.0, True, 1.5e-9, charge_of))
    sensor = model.fit(blocks, runs)
    assert sensor.fixed_delay_s == pytest.approx(1.5e-9, rel=1e-9)
    for t in (-40.0, 0.0, 27.0, 80.0, 125.0):
        assert np.polyval(sensor.delay_charge, t) == pytest.approx(charge_of(t), rel=1e-9)
    assert np.polyval(sensor.vh_offset, 60.0) == pytest.approx(0.003, abs=1e-12)
    assert np.polyval(sensor.vl_offset, 60.0) == pytest.approx(0.001, abs=1e-12)
    for run in runs[:3]:
        assert model.period_s(sensor, run.temp_c, 3.3) == pytest.approx(run.period_s, rel=1e-9)

    # the same runs in another order give the same model
    again = model.fit(blocks, runs[::-1])
    assert again.fixed_delay_s == pytest.approx(sensor.fixed_delay_s, rel=1e-12)
    assert np.allclose(again.delay_charge, sensor.delay_charge, rtol=1e-12)


def test_fit_needs_a_forced_run():
    blocks = ideal_blocks()
    runs = [point(blocks, t, False, 1e-9, lambda t: 1e-13) for t in (-40.0, 27.0, 125.0)]
    with pytest.raises(model.ModelError):
        model.fit(blocks, runs)


def test_fit_refuses_a_forced_run_at_the_sensing_currents():
    blocks = ideal_blocks()
    runs = [point(blocks, t, False, 1e-9, lambda t: 1e-13) for t in (-40.0, 27.0, 125.0)]
    runs.append(replace(runs[1], forced=True))
    with pytest.raises(model.ModelError):
        model.fit(blocks, runs)


def test_vi_gain_known_answer():
    # Ich = (V - 10 mV) / 20 kOhm: 50 uS and 10 mV
    conductance, offset = model.vi_gain(ideal_blocks())
    assert conductance == pytest.approx(1 / R_OHM, rel=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)


def test_block_curve_missing_supply_fails():
    blocks = ideal_blocks()
    with pytest.raises(model.ModelError):
        model.block_curve(blocks, blocks.vptat, 27.0, 2.5)


# TRIM, RESOLUTION, REPEATABILITY
def test_ideal_sensor_trims_exactly_on_mean_counts():
    errors, coefficients = model.trimmed_errors(ideal_sensor(), integer=False)
    # mean count = F27 Tw T / 300.15 K - 1: 2000 / 300.15 counts per C
    assert coefficients.gain_counts_per_c == pytest.approx(2000 / 300.15, rel=1e-6)
    for supply in model.SUPPLIES_V:
        assert np.max(np.abs(errors[supply])) < 1e-6


def test_ideal_sensor_trim_error_is_quantisation_only():
    errors, _ = model.trimmed_errors(ideal_sensor())
    step = 300.15 / 2000
    worst = model.worst_in(errors, (-40.0, 125.0))
    # one count at the reading, with the insertions' own rounding extrapolated
    assert 0.3 * step < worst < 2.5 * step


def test_trim_error_of_a_bowed_sensor_known_answer():
    # a window that narrows by 1 % at 125 C and -40 C alike bows the count
    blocks = ideal_blocks()
    bow = 1 + 0.01 * ((TEMPS_C - 42.5) / 82.5) ** 2
    bowed = replace(blocks, vh=blocks.vl + WINDOW_V / bow)
    sensor = model.Sensor(bowed, 0.0, np.zeros(3), np.zeros(3), np.zeros(3))
    errors, _ = model.trimmed_errors(sensor, integer=False)
    # N = k T_K (1 + 0.01 x^2) with x = (T - 42.5) / 82.5. The line through
    # 30 and 110 C has slope (N(110) - N(30)) / 80 = 1.0312 k, and misses
    # N(-40) = 1.01 k 233.15 K by 4.4449 k K: 4.3108 C
    cold = errors[3.3][0]
    assert cold == pytest.approx(4.3108, abs=2e-3)


def test_resolution_known_answer():
    # dN/dT = Tw F27 / 300.15 K at every temperature
    assert model.resolution_c(ideal_sensor()) == pytest.approx(300.15 / 2000, rel=1e-3)


def test_resolution_of_a_falling_count_fails():
    blocks = ideal_blocks()
    falling = replace(blocks, i_charge=blocks.i_charge[:, ::-1], i_discharge=blocks.i_discharge[:, ::-1])
    sensor = model.Sensor(falling, 0.0, np.zeros(3), np.zeros(3), np.zeros(3))
    with pytest.raises(model.ModelError):
        model.resolution_c(sensor)


def test_repeatability_is_quantisation_without_noise():
    result = model.repeatability(ideal_sensor())
    assert result["repeatability_3sigma_c"] == pytest.approx(3 * 0.5 * 300.15 / 2000, rel=1e-3)
    assert result["jitter_counts"] == 0


def test_repeatability_grows_with_comparator_noise():
    blocks = ideal_blocks()
    noisy = replace(blocks, cmp_noise_v=np.full(3, 1e-3))
    result = model.repeatability(model.Sensor(noisy, 0.0, np.zeros(3), np.zeros(3), np.zeros(3)))
    # 1 mV at 20 mV/ns is 50 ps per crossing, hypot of both crossings 70.7 ps
    assert result["jitter_edge_ps"] == pytest.approx(1e-3 * CAP_F / float(blocks.i_charge[1].min()) * 1e12, rel=1e-9)
    assert result["repeatability_3sigma_c"] > 3 * 0.5 * 300.15 / 2000


def test_cold_split_of_the_ideal_sensor_is_zero():
    split = model.cold_error_split(ideal_sensor())
    for name, value in split.items():
        assert abs(value) < 1e-6, name


def test_cold_split_finds_a_delta_vbe_bow():
    # vptat 1 % above PTAT at the ends, in sensing mode only
    blocks = ideal_blocks()
    shape = 1 + 0.01 * ((TEMPS_C - 42.5) / 82.5) ** 2
    bent = replace(blocks, vptat=blocks.vptat * shape, i_charge=blocks.i_charge * shape,
                   i_discharge=blocks.i_discharge * shape, i_cmp_h=blocks.i_cmp_h * shape,
                   i_cmp_l=blocks.i_cmp_l * shape)
    split = model.cold_error_split(model.Sensor(bent, 0.0, np.zeros(3), np.zeros(3), np.zeros(3)))
    assert split["cold_error_c"] > 1.0
    assert split["cold_dvbe_c"] == pytest.approx(split["cold_error_c"], rel=1e-3)
    assert abs(split["cold_drift_c"]) < 1e-3


def test_conversion_count_known_answer():
    # 20 MHz over 5 us is 100 edges; the counter's mean is f Tw - 1
    assert model.conversion_count(ideal_sensor(), 27.0, 3.3, 5e-6) == pytest.approx(99.0, abs=1e-6)


def test_curves_known_answer():
    result = model.curves(ideal_sensor())
    # 20 MHz at 27 C scales with absolute temperature: 2000 * 398.15 / 300.15 - 1 at 125 C
    assert result["curve_count_125c"] == pytest.approx(2000 * 398.15 / 300.15 - 1, rel=1e-6)
    assert result["curve_count_m40c"] == pytest.approx(2000 * 233.15 / 300.15 - 1, rel=1e-6)
    assert len([name for name in result if name.startswith("curve_error_")]) == 34
    assert max(abs(value) for name, value in result.items() if name.startswith("curve_error_")) < 0.5
