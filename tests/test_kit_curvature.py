import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from kit_curvature import KELVIN, fit_tsividis, thermal_voltage  # noqa: E402


def tsividis(temps_c, veb0=0.61, vg0=0.98, k=3.3, t0_c=27.0):
    T, t0 = np.asarray(temps_c, float) + KELVIN, t0_c + KELVIN
    return vg0 - (vg0 - veb0) * T / t0 - k * thermal_voltage(T) * np.log(T / t0)


@pytest.mark.parametrize("vg0, k", [(0.98, 3.3), (1.12, 1.3), (1.05, 4.0)])
def test_the_fit_gives_back_a_known_curve(vg0, k):
    temps = np.arange(-40.0, 126.0, 1.0)
    veb0, fitted_vg0, fitted_k, residual = fit_tsividis(temps, tsividis(temps, vg0=vg0, k=k))
    assert (veb0, fitted_vg0, fitted_k) == pytest.approx((0.61, vg0, k), abs=1e-7)
    assert residual < 1e-9


def test_the_fit_averages_scatter_and_keeps_its_sign():
    temps = np.arange(-40.0, 126.0, 1.0)
    scatter = 50e-6 * np.sin(np.arange(temps.size) * 2.1)
    _, vg0, k, residual = fit_tsividis(temps, tsividis(temps) + scatter)
    assert vg0 == pytest.approx(0.98, abs=2e-3) and k == pytest.approx(3.3, abs=0.05)
    assert residual == pytest.approx(50e-6, rel=0.2)
    assert fit_tsividis(temps, tsividis(temps, k=-3.3))[2] == pytest.approx(-3.3, abs=1e-6)


@pytest.mark.parametrize("temps, values", [
    ([27.0, 28.0, 29.0], [0.6, 0.6, 0.6]),
    ([-40.0, 0.0, 27.0, 125.0], [0.7, 0.65, float("nan"), 0.45]),
    ([-40.0, 0.0, 27.0, 125.0], [0.7, 0.65, 0.6]),
])
def test_the_fit_refuses_too_few_or_bad_points(temps, values):
    with pytest.raises(ValueError):
        fit_tsividis(temps, values)
