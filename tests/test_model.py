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


FORCE_TEMPS_C = np.array([-40.0, 27, 125])
FORCE_V = np.array([0.7, 1.0, 1.4])


def ideal_blocks(vptat_27=None, offset_v=0.0):
    """A sensor with PTAT input, constant window, no Rs and no delay: f = F27 T / 300.15 K.

    With offset_v the converter's current is (V - offset_v) / R in both modes.
    """
    # P = 2 C W / I with I = Vptat / R, so Vptat(27 C) = 2 C W R F27
    vptat_27 = 2 * CAP_F * WINDOW_V * R_OHM * F27_HZ if vptat_27 is None else vptat_27
    vptat = vptat_27 * (TEMPS_C + model.ZERO_C_K) / (27 + model.ZERO_C_K)
    rows = np.tile(vptat, (3, 1))
    current = (rows - offset_v) / R_OHM
    return model.Blocks(
        temps_c=TEMPS_C, supplies_v=np.array(model.SUPPLIES_V),
        vptat=rows, vh=np.full_like(rows, 1.0 + WINDOW_V), vl=np.full_like(rows, 1.0), vreg=np.full_like(rows, 2.72),
        i_charge=current, i_discharge=current, i_cmp_h=2 * current, i_cmp_l=2 * current,
        vptat_site=rows.copy(), rs_ohm=np.zeros_like(TEMPS_C), cap_f=CAP_F,
        force_temps_c=FORCE_TEMPS_C, force_v=np.tile(FORCE_V, (3, 1)),
        force_i_charge=np.tile((FORCE_V - offset_v) / R_OHM, (3, 1)),
        noise_temps_c=np.array([-40.0, 27, 125]), vfb_noise_v=np.zeros(3), cmp_noise_v=np.zeros(3))


def ideal_sensor(blocks=None):
    return model.Sensor(ideal_blocks() if blocks is None else blocks, np.zeros(3), np.zeros(3), np.zeros(3),
                        np.zeros(3))


def point(blocks, temp, forced, fixed_of, charge_of):
    """A core run made by the model's own equation, for the fit to recover."""
    scale = 1.4 if forced else 1.0
    i_charge, i_discharge, i_cmp_h, i_cmp_l = (scale * float(i) for i in model.currents(blocks, temp, 3.3))
    period = (model.ramp_time(blocks.cap_f, WINDOW_V + 0.002, 0.0, i_charge, i_discharge)
              + model.loop_delay(fixed_of(temp), charge_of(temp), i_cmp_h, i_cmp_l))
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
    fixed_of = lambda t: 1.5e-9 * (1 + 1e-3 * (t - 27) + 4e-6 * (t - 27) ** 2)
    charge_of = lambda t: 1e-13 * (1 + 2e-3 * (t - 27) + 1e-5 * (t - 27) ** 2)
    runs = [point(blocks, t, forced, fixed_of, charge_of) for forced in (False, True) for t in (-40.0, 27.0, 125.0)]
    sensor = model.fit(blocks, runs)
    for t in (-40.0, 0.0, 27.0, 80.0, 125.0):
        assert np.polyval(sensor.fixed_delay, t) == pytest.approx(fixed_of(t), rel=1e-9)
        assert np.polyval(sensor.delay_charge, t) == pytest.approx(charge_of(t), rel=1e-9)
    assert np.polyval(sensor.vh_offset, 60.0) == pytest.approx(0.003, abs=1e-12)
    assert np.polyval(sensor.vl_offset, 60.0) == pytest.approx(0.001, abs=1e-12)
    for run in runs[:3]:
        assert model.period_s(sensor, run.temp_c, 3.3) == pytest.approx(run.period_s, rel=1e-9)

    # the same runs in another order give the same model
    again = model.fit(blocks, runs[::-1])
    assert np.allclose(again.fixed_delay, sensor.fixed_delay, rtol=1e-12)
    assert np.allclose(again.delay_charge, sensor.delay_charge, rtol=1e-12)


def test_fit_needs_a_forced_run_at_each_temperature():
    blocks = ideal_blocks()
    constant = lambda t: 1e-9
    runs = [point(blocks, t, False, constant, constant) for t in (-40.0, 27.0, 125.0)]
    with pytest.raises(model.ModelError, match="three forced runs"):
        model.fit(blocks, runs)
    runs += [point(blocks, t, True, constant, constant) for t in (-40.0, 27.0, 100.0)]
    with pytest.raises(model.ModelError, match="at the temperature of each sensing run"):
        model.fit(blocks, runs)


def test_fit_refuses_a_forced_run_at_the_sensing_currents():
    blocks = ideal_blocks()
    constant = lambda t: 1e-13
    runs = [point(blocks, t, False, constant, constant) for t in (-40.0, 27.0, 125.0)]
    runs += [point(blocks, t, True, constant, constant) for t in (-40.0, 125.0)]
    runs.append(replace(runs[1], forced=True))
    with pytest.raises(model.ModelError, match="does not move"):
        model.fit(blocks, runs)


def test_vi_gain_known_answer():
    # Ich = (V - 10 mV) / 20 kOhm: 50 uS and 10 mV
    conductance, offset = model.vi_gain(ideal_blocks(offset_v=0.01))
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
    errors, _ = model.trimmed_errors(ideal_sensor(bowed), integer=False)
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
    with pytest.raises(model.ModelError):
        model.resolution_c(ideal_sensor(falling))


def test_repeatability_is_quantisation_without_noise():
    result = model.repeatability(ideal_sensor())
    assert result["repeatability_3sigma_c"] == pytest.approx(3 * 0.5 * 300.15 / 2000, rel=1e-3)
    assert result["jitter_counts"] == 0


def test_repeatability_grows_with_comparator_noise():
    blocks = ideal_blocks()
    noisy = replace(blocks, cmp_noise_v=np.full(3, 1e-3))
    result = model.repeatability(ideal_sensor(noisy))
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
    split = model.cold_error_split(ideal_sensor(bent))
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
    # the site's curves: 34 points with the macro beside the site, and those
    # with the macro 20 and 40 C below it and not under -40 C
    assert len([name for name in result if name.startswith("site_curve_0_")]) == 34
    assert len([name for name in result if name.startswith("site_curve_20_")]) == 30
    assert len([name for name in result if name.startswith("site_curve_40_")]) == 26
    assert "site_curve_40_m5c_c" not in result and "site_curve_40_0c_c" in result
    assert max(abs(value) for name, value in result.items() if name.startswith("curve_error_")) < 0.5


# CONVERTER INPUT AND FORCE-MODE GAIN
def test_input_scale_of_a_converter_with_offset():
    # (V - 10 mV) / (Vptat - 10 mV) at a temperature between the transfers'
    blocks = ideal_blocks(offset_v=0.01)
    vptat = model.block_curve(blocks, blocks.vptat, 85.0, 3.3)
    assert model.input_scale(blocks, 85.0, 3.3, 1.2) == pytest.approx((1.2 - 0.01) / (vptat - 0.01), rel=1e-9)


def test_input_scale_follows_a_curved_transfer():
    # Ich = (V + 0.05 (V - 1)^2) / R at every temperature: exact at the
    # transfers' temperatures and within 2e-5 between them. At 27 C vptat is
    # 1.0 V, so the 1.0 V step is left out there.
    blocks = ideal_blocks()
    curve = lambda volts: (volts + 0.05 * (volts - 1) ** 2) / R_OHM
    vptat = blocks.vptat[1]
    bent = replace(blocks, i_charge=np.tile(curve(vptat), (3, 1)), i_discharge=np.tile(curve(vptat), (3, 1)),
                   i_cmp_h=np.tile(2 * curve(vptat), (3, 1)), i_cmp_l=np.tile(2 * curve(vptat), (3, 1)),
                   force_i_charge=np.tile(curve(FORCE_V), (3, 1)))
    for temp, tolerance in ((-40.0, 1e-9), (27.0, 1e-9), (125.0, 1e-9), (60.0, 2e-5)):
        vp = model.block_curve(bent, bent.vptat, temp, 3.3)
        assert model.input_scale(bent, temp, 3.3, 0.85) == pytest.approx(curve(0.85) / curve(vp), rel=tolerance)


def test_gain_of_the_ideal_sensor_is_flat():
    figures = model.gain_figures(ideal_sensor())
    assert figures["gain_step_pct"] < 1e-9
    assert abs(figures["gain_m40c_pct"]) < 1e-9


def test_gain_step_of_a_bowed_window_known_answer():
    # f at a fixed input follows 1 / W = bow(T) / W0, bow = 1 + 0.01 x^2, x = (T - 42.5) / 82.5.
    # bow(85) = 1 + 0.01 (42.5 / 82.5)^2 = 1.0026538, bow(125) = 1.01, so the
    # step from 85 to 125 C is 1.01 / 1.0026538 - 1 = 0.73268 %, a hair above
    # the -0.72727 % from -40 to 0 C.
    blocks = ideal_blocks()
    bow = 1 + 0.01 * ((TEMPS_C - 42.5) / 82.5) ** 2
    figures = model.gain_figures(ideal_sensor(replace(blocks, vh=blocks.vl + WINDOW_V / bow)))
    assert figures["gain_step_pct"] == pytest.approx(0.73268, abs=1e-4)
    assert figures["gain_step_at_c"] == pytest.approx(85.0)


# SECOND SITE
def test_site_of_the_ideal_sensor_reads_its_own_temperature():
    # f follows the site's vptat alone, so the macro's temperature drops out
    # and only the count's quantisation is left
    figures = model.site_figures(ideal_sensor())
    step = 300.15 / 2000
    for name in ("site_error_hot_c", "site_error_cold_c", "site_gradient_hot_c", "site_gradient_cold_c"):
        assert figures[name] < 2.5 * step, name
    # site at 125 C over a macro at 85 C: 398.15 / 358.15 - 1
    assert figures["site_hot_pct"] == pytest.approx(40 / 358.15 * 100, rel=1e-6)


def test_site_gradient_of_a_bowed_window():
    # with the macro 40 C below a site at 125 C, the reading is scaled by
    # bow(85) / bow(125), 0.7273 % low: about 2.9 C at 398 K on top of the trim
    blocks = ideal_blocks()
    bow = 1 + 0.01 * ((TEMPS_C - 42.5) / 82.5) ** 2
    sensor = ideal_sensor(replace(blocks, vh=blocks.vl + WINDOW_V / bow))
    errors, _ = model.site_errors(sensor, supplies_v=(3.3,))
    hot = int(np.argmin(np.abs(model.GRID_C - 125.0)))
    shift = errors[40.0][3.3][hot] - errors[0.0][3.3][hot]
    assert shift == pytest.approx(-(1 - 1.0026538 / 1.01) * 398.15, abs=0.4)
    # the macro never goes below -40 C
    cold = model.GRID_C < -40.0 + 40.0 - 1e-9
    assert np.all(np.isnan(errors[40.0][3.3][cold]))
