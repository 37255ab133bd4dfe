import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import noise  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)

WHITE = 25e-12  # A/rtHz


def white():
    f = np.geomspace(1e-3, 1e9, 121)
    return noise.Spectrum(f, np.full_like(f, WHITE))


def test_white_noise_in_a_band():
    assert white().rms(1e3, 1e5) == approx(WHITE * np.sqrt(1e5 - 1e3), rel=1e-3)


def test_phase_charge_of_white_noise():
    # the integral of (sin(pi f T) / (pi f))^2 over f is T / 2
    T = 50e-6
    assert white().phase_charge(T) == approx(WHITE * np.sqrt(T / 2), rel=0.01)


def test_net_charge_of_white_noise_is_two_phases():
    # two windows that do not overlap add their variances
    T = 50e-6
    assert white().net_charge(T, 60e-6) == approx(np.sqrt(2) * WHITE * np.sqrt(T / 2), rel=0.01)


def test_slow_flicker_noise_cancels_in_the_net_charge():
    # extending a 1/f spectrum down by two decades adds to one phase's charge noise, while the
    # difference of two phases 60 us apart stays put
    T = 50e-6
    short, long = (noise.Spectrum(f, 1e-9 / np.sqrt(f)) for f in (np.geomspace(0.1, 1e7, 81),
                                                                   np.geomspace(1e-3, 1e7, 101)))
    assert long.phase_charge(T) > 1.1 * short.phase_charge(T)
    assert long.net_charge(T, 60e-6) == approx(short.net_charge(T, 60e-6), rel=0.01)
    assert short.at(100.0) == approx(1e-10, rel=1e-6)


def test_a_bad_spectrum_fails():
    f = np.geomspace(1, 1e6, 7)
    with pytest.raises(ValueError):
        noise.Spectrum(f, -np.ones(7) * 1e-12)
    with pytest.raises(ValueError):
        noise.Spectrum(f[::-1], np.ones(7) * 1e-12)
    with pytest.raises(ValueError):
        white().rms(1e-6, 1e3)
