import math

import numpy as np
import pytest

from column_measure import MeasureError
from noise_post import (BOLTZMANN, cds_weight, comparator_noise, device_totals, ktc_variance,
                        pixel_transfer, read_levels)

GAIN = 20.0
FREQUENCY = np.logspace(2, 9, 1401)
INTERVAL = 6.28e-6


def spectra(**devices):
    """Output densities of white devices band-limited by a 10 MHz pole, input referred by GAIN."""
    shape = 1 / np.sqrt(1 + (FREQUENCY / 1e7) ** 2)
    data = {"frequency": FREQUENCY}
    total = np.zeros_like(FREQUENCY)
    for name, density in devices.items():
        data[name] = density * shape
        total += np.nan_to_num(density * shape) ** 2 * np.sign(density)
    data["onoise_spectrum"] = np.sqrt(np.abs(total))
    data["inoise_spectrum"] = data["onoise_spectrum"] / (GAIN * shape)
    return data


def band_variance(density_in):
    """Variance of white noise through the 10 MHz pole and the CDS weight, which averages 2."""
    return 2 * density_in ** 2 * math.pi / 2 * 1e7


def test_white_noise_through_cds():
    data = spectra(**{"onoise.m.x1.m1": 2e-6, "onoise.m.x1.m1.id": 2e-6})
    total, parts, gain0 = comparator_noise(data, {}, 27.0, INTERVAL)
    assert gain0 == pytest.approx(GAIN, rel=1e-3)
    assert list(parts["kept"]) == ["onoise.m.x1.m1"]
    assert total == pytest.approx(band_variance(2e-6 / GAIN), rel=0.02)


def test_cds_weight_removes_slow_noise():
    assert cds_weight(np.array([1.0]), INTERVAL)[0] < 1e-8
    assert cds_weight(np.array([0.5 / INTERVAL]), INTERVAL)[0] == pytest.approx(4.0)


def test_two_devices_add_in_power_in_either_order():
    first = spectra(**{"onoise.m.a": 1e-6, "onoise.m.b": 3e-6})
    second = spectra(**{"onoise.m.b": 3e-6, "onoise.m.a": 1e-6})
    a, _, _ = comparator_noise(first, {}, 27.0, INTERVAL)
    b, _, _ = comparator_noise(second, {}, 27.0, INTERVAL)
    assert a == pytest.approx(b)
    assert a == pytest.approx(band_variance(math.sqrt(10) * 1e-6 / GAIN), rel=0.02)


def test_negative_term_fails_unless_replaced():
    data = spectra(**{"onoise.m.x1.m1": 2e-6, "onoise.m.xcolumn.xpixel.xother.m1": -1e-7})
    with pytest.raises(MeasureError):
        comparator_noise(data, {"select": 2e3}, 27.0, INTERVAL)


def test_nan_term_fails():
    data = spectra(**{"onoise.m.x1.m1": 2e-6})
    data["onoise.m.x2.m1"] = np.full_like(FREQUENCY, np.nan)
    with pytest.raises(MeasureError):
        comparator_noise(data, {}, 27.0, INTERVAL)


def test_select_term_is_replaced_by_its_resistance():
    data = spectra(**{"onoise.m.x1.m1": 2e-6, "onoise.m.xcolumn.xpixel.xmselect.m1": -1e-7})
    total, parts, _ = comparator_noise(data, {"select": 5e3}, 27.0, INTERVAL)
    resistor = 4 * BOLTZMANN * 300.15 * 5e3
    assert sum(parts["replaced"].values()) == pytest.approx(2 * resistor * math.pi / 2 * 1e7, rel=0.02)
    assert total == pytest.approx(band_variance(2e-6 / GAIN) + sum(parts["replaced"].values()), rel=0.02)
    with pytest.raises(MeasureError):
        comparator_noise(data, {}, 27.0, INTERVAL)


def test_sampled_reset_device_is_left_out():
    data = spectra(**{"onoise.m.x1.m1": 2e-6, "onoise.m.xcolumn.xpixel.xmreset.m1": 5e-6})
    total, parts, _ = comparator_noise(data, {}, 27.0, INTERVAL)
    assert list(parts["sampled"]) == ["onoise.m.xcolumn.xpixel.xmreset.m1"]
    assert total == pytest.approx(band_variance(2e-6 / GAIN), rel=0.02)


def test_missing_spectrum_fails():
    data = spectra(**{"onoise.m.x1.m1": 2e-6})
    del data["inoise_spectrum"]
    with pytest.raises(KeyError):
        comparator_noise(data, {}, 27.0, INTERVAL)


def test_device_totals():
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.m1", "onoise.m.x1.m1.id",
             "onoise.m.x1.m1.1overf", "onoise_r1", "onoise_r1_thermal"]
    assert device_totals(names) == ["onoise.m.x1.m1", "onoise_r1"]


def test_ktc_terms():
    capacitance, gain = 20e-15, 0.85 / 35e-15
    variance = ktc_variance(capacitance, gain, 27.0)
    assert variance == pytest.approx(2 * BOLTZMANN * 300.15 * capacitance * gain ** 2)
    assert math.sqrt(variance) == pytest.approx(312.7e-6, rel=0.01)
    with pytest.raises(MeasureError):
        ktc_variance(-capacitance, gain, 27.0)


def test_pixel_transfer_and_swapped_levels():
    levels = {"light_charge": 10e-15, "pd_dark": 3.5, "pd_lit": 3.0, "col_dark": 3.0, "col_signal": 2.757}
    capacitance, gain = pixel_transfer(levels)
    assert capacitance == pytest.approx(20e-15)
    assert gain == pytest.approx(0.243 / 10e-15)
    levels["pd_dark"], levels["pd_lit"] = levels["pd_lit"], levels["pd_dark"]
    with pytest.raises(MeasureError):
        pixel_transfer(levels)
    del levels["col_signal"]
    with pytest.raises(MeasureError):
        pixel_transfer(levels)


def test_read_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("ron_select = 4.5e+03\npd_dark = 3.5\n")
    assert read_levels(path) == {"ron_select": 4.5e3, "pd_dark": 3.5}
    path.write_text("ron_select 4.5e+03\n")
    with pytest.raises(MeasureError):
        read_levels(path)
    path.write_text("ron_select = many\n")
    with pytest.raises(MeasureError):
        read_levels(path)
    with pytest.raises(MeasureError):
        read_levels(tmp_path / "missing.txt")
