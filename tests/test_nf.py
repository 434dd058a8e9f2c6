import math

import pytest

from benches import nf
from measurement import MeasurementError


def test_noiseless_tia_leaves_the_source_switch_and_shunt_terms():
    # Rs = 50 ohm, Rsw = 20 ohm: Z_sh = 4.279 * 70 ohm, so F = 1 + 0.4 + 70 / (4.279 * 50)
    factor, parts = nf.noise_factor(50, 20, 30.0, 0.0)
    assert parts["switch"] == pytest.approx(0.4)
    assert parts["shunt"] == pytest.approx(0.32718, abs=1e-5)
    assert parts["tia"] == 0
    assert 10 * math.log10(factor) == pytest.approx(2.3734, abs=1e-3)


def test_tia_noise_is_referred_through_both_sidebands():
    # 26.02 dB from the available voltage is 10 from the EMF; this TIA noise equals the
    # source's own at the output, two sidebands of 4kTRs each
    density = 2 * 10**2 * 4 * nf.BOLTZMANN * 290 * 50
    factor, parts = nf.noise_factor(50, 0, 20 * math.log10(20), 1e9 * math.sqrt(density))
    assert parts["tia"] == pytest.approx(1.0, rel=1e-9)
    # doubling the gain quarters the TIA's share
    _, higher = nf.noise_factor(50, 0, 20 * math.log10(40), 1e9 * math.sqrt(density))
    assert higher["tia"] == pytest.approx(0.25, rel=1e-9)


def test_a_hot_switch_adds_more():
    _, cold = nf.noise_factor(50, 30, 24, 10, kelvin=290)
    _, hot = nf.noise_factor(50, 30, 24, 10, kelvin=358.15)
    assert hot["switch"] == pytest.approx(cold["switch"] * 358.15 / 290)


def test_switch_resistance_follows_the_ramp_loss():
    values = {"ron": 30.0}
    for k in range(4):
        values.update({f"rise{k}": k / 4, f"fall{k}": ((k + 1) / 4) % 1, f"ramp{k}": 0.05})
    assert nf.switch_resistance(values) == pytest.approx(30 * 0.25 / 0.20)
    values["ramp2"] = 0.3
    with pytest.raises(MeasurementError):
        nf.switch_resistance(values)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        nf.noise_factor(0, 20, 24, 10)
    with pytest.raises(MeasurementError):
        nf.noise_factor(50, 20, float("nan"), 10)
    with pytest.raises(MeasurementError):
        nf.noise_factor(50, 20, 24, -1)
