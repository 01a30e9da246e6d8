import numpy as np
import pytest

from model import loop

F = np.logspace(1, 8, 3001)


def test_lc_resonance_at_15_9_khz():
    plant = loop.ccm_plant(F, 3.6, 0.8, 10e-6, 0.05, 10e-6, 0.0, 1e9)
    peak = F[np.argmax(np.abs(plant))]
    assert peak == pytest.approx(15.9e3, rel=0.02)
    assert abs(plant[0]) == pytest.approx(4.5, rel=1e-3)


def test_dcm_pole_near_400_hz_at_10_ma():
    plant = loop.dcm_plant(F, 3.6, 1.0, 0.8, 10e-6, 10e-6, 100.0, 1e6)
    corner = F[np.argmin(np.abs(np.abs(plant) - abs(plant[0]) / np.sqrt(2)))]
    assert corner == pytest.approx(380, rel=0.05)


def test_type3_zero_and_midband():
    network = loop.type3(F, 125e3, 145e3, 4.1e3, 69e-12, 2.2e-12, 77e-12)
    # integrator: |G| = 1/(2 pi f R1 (C1 + C2)) well below the zeros
    assert abs(network[0]) == pytest.approx(1 / (2 * np.pi * 10 * 125e3 * 71.2e-12), rel=0.02)
    # inverting
    assert np.real(network[0]) == pytest.approx(0, abs=abs(network[0]) * 0.01)
    assert np.imag(network[0]) > 0


def test_type3_finite_gain_lowers_dc_gain():
    f = np.array([1e-3, 1e5])
    ideal = loop.type3(f, 125e3, 145e3, 4.1e3, 69e-12, 2.2e-12, 77e-12)
    finite = loop.type3(f, 125e3, 145e3, 4.1e3, 69e-12, 2.2e-12, 77e-12, amp_gain=np.full(f.shape, 1e4))
    assert abs(finite[0]) == pytest.approx(1e4, rel=0.02)
    assert abs(ideal[0]) > 1e6
    assert abs(finite[1]) == pytest.approx(abs(ideal[1]), rel=0.01)


def test_margin_of_integrator_is_90():
    crossover, pm = loop.margin(F, 1e5 / (1j * F))
    assert crossover == pytest.approx(1e5, rel=1e-3)
    assert pm == pytest.approx(90, abs=0.1)


def test_margin_of_two_poles():
    # 1e6/(jf (1 + jf/1e5)) crosses near 78.6 kHz with 51.8 degrees
    crossover, pm = loop.margin(F, 1e5 / (1j * F * (1 + 1j * F / 1e5)))
    assert crossover == pytest.approx(78.6e3, rel=0.01)
    assert pm == pytest.approx(51.8, abs=0.3)


def test_margin_sign_of_a_right_half_plane_zero():
    lhp = loop.margin(F, 1e5 / (1j * F) * (1 + 1j * F / 2e5))[1]
    rhp = loop.margin(F, 1e5 / (1j * F) * (1 - 1j * F / 2e5))[1]
    assert lhp > 90 > rhp


@pytest.mark.parametrize("bad", [
    (F, np.full(F.shape, 0.5)),
    (F[:10], 1e5 / (1j * F)),
    (F[::-1], 1e5 / (1j * F[::-1])),
    (F, np.where(F > 1e3, np.nan, 1.0) * 1e5 / (1j * F)),
    (np.array([]), np.array([])),
])
def test_margin_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        loop.margin(*bad)


def test_worst_margin_in_both_orders():
    cases = [("3.0 V", 60e3, 52.0), ("4.2 V", 110e3, 47.5)]
    assert loop.worst_margin(cases)[0] == "4.2 V"
    assert loop.worst_margin(cases[::-1])[0] == "4.2 V"
    with pytest.raises(ValueError):
        loop.worst_margin([])
