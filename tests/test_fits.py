# ------------------------------------------------------------------------------
# test_fits.py  known answers for the oscillator map and gain counts
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import fits

TAP = 1.25


def tank(band, volts, a=0.9, b=0.02, g=(0.004, -0.01, -0.05)):
    """A made-up tank: (8 GHz/f)^2 = a + b band + a cubic in VCTRL - tap."""
    x = a + b * band + np.polyval([*g, 0.0], volts - TAP)
    return fits.SCALE / np.sqrt(x)


def made_map(**kwargs):
    probes = {band: tank(band, TAP, **kwargs) for band in fits.PROBE_BANDS}
    sweep = {TAP + o: tank(fits.SWEEP_BAND, TAP + o, **kwargs)
             for o in (*fits.SWEEP_OFFSETS, 0.0)}
    return fits.build_map(TAP, probes, sweep)


# ---- map ----
@pytest.mark.parametrize("band, volts", [(0, 0.8), (7, 1.5), (15, 1.9), (4, TAP)])
def test_map_gives_the_tank_back(band, volts):
    tuning = made_map()
    assert tuning.frequency(band, volts) == pytest.approx(tank(band, volts), rel=1e-12)
    step = 1e-6
    slope = (tank(band, volts + step) - tank(band, volts - step)) / (2 * step)
    assert tuning.gain(band, volts) == pytest.approx(slope, rel=1e-6)
    assert tuning.band_residual_ppm < 1e-6 and tuning.sweep_residual_ppm < 1e-6


def test_lock_voltage_known_answer():
    tuning = made_map()
    target = tank(7, 1.43)
    assert tuning.lock_voltage(7, target) == pytest.approx(1.43, abs=1e-9)


def test_a_band_that_cannot_reach_the_target_fails():
    with pytest.raises(fits.BenchError):
        made_map().lock_voltage(15, 9.5e9)


@pytest.mark.parametrize("change", ["nan", "no sweep band", "falling", "short sweep"])
def test_garbled_map_input_fails(change):
    probes = {band: tank(band, TAP) for band in fits.PROBE_BANDS}
    sweep = {TAP + o: tank(fits.SWEEP_BAND, TAP + o) for o in (*fits.SWEEP_OFFSETS, 0.0)}
    if change == "nan":
        probes[2] = np.nan
    elif change == "no sweep band":
        del probes[fits.SWEEP_BAND]
    elif change == "falling":
        sweep = {v: 16e9 - f for v, f in sweep.items()}
    else:
        sweep = dict(list(sweep.items())[:3])
    with pytest.raises(fits.BenchError):
        fits.build_map(TAP, probes, sweep)


# ---- gain counts ----
def sweep_of(up, down):
    voltages = np.array(fits.PUMP_VOLTAGES)
    return dict(voltages=voltages, up_main=up(voltages), dn_main=down(voltages))


def test_gain_count_voltages_with_flat_currents():
    sweep = sweep_of(lambda v: 40e-6 + 0 * v, lambda v: 42e-6 + 0 * v)
    up, down = fits.gain_count_voltages(TAP, sweep, 7e3)
    assert up == pytest.approx(TAP + 40e-6 * 7e3)
    assert down == pytest.approx(TAP - 42e-6 * 7e3)


def test_gain_count_voltages_follow_the_compliance():
    # the up current falls 10 uA a volt above 1.25 V: V = tap + (40 uA - 10 uA/V (V - tap)) R
    sweep = sweep_of(lambda v: 40e-6 - 10e-6 * np.clip(v - TAP, 0, None), lambda v: 40e-6 + 0 * v)
    up, _ = fits.gain_count_voltages(TAP, sweep, 7e3)
    assert up == pytest.approx(TAP + 40e-6 * 7e3 / (1 + 10e-6 * 7e3), rel=1e-6)


def test_gain_count_off_the_sweep_fails():
    sweep = sweep_of(lambda v: 400e-6 + 0 * v, lambda v: 40e-6 + 0 * v)
    with pytest.raises(fits.BenchError):
        fits.gain_count_voltages(TAP, sweep, 7e3)


def test_calibration_table_has_every_band_and_state():
    table = fits.calibration_table(made_map(), 1.55, 0.95)
    assert sorted(table) == list(range(16))
    assert table[7]["hold"] == pytest.approx(tank(7, TAP))
    assert table[7]["up"] > table[7]["hold"] > table[7]["down"]


# ---- the logic's constants ----
def test_gain_code_read_from_the_logic():
    assert fits.rtl_constant("GAIN_CODE") == 4


def test_a_missing_constant_fails():
    with pytest.raises(fits.BenchError):
        fits.rtl_constant("NO_SUCH_CODE")
