import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import trimlaw  # noqa: E402


def test_nominal_reading_keeps_mid_code():
    assert trimlaw.code_for(100e-6) == 8


def test_known_low_reading():
    # 93.1 uA at code 8: k = 75.5 * 100 / 93.1 - 67.5 = 13.60 -> 14
    assert trimlaw.code_for(93.1e-6) == 14


def test_high_reading_lowers_the_code():
    # a reading above target must lower the code (a swapped sign would raise it)
    assert trimlaw.code_for(105e-6) < 8
    assert trimlaw.code_for(95e-6) > 8


def test_half_and_double_readings_rejected():
    for bad in (50e-6, 200e-6, 80e-6, 120e-6, 1.0, 0.0, -100e-6, float("inf")):
        with pytest.raises(ValueError):
            trimlaw.code_for(bad)


def test_nan_rejected():
    with pytest.raises(ValueError):
        trimlaw.code_for(float("nan"))


def test_prediction_lands_on_target():
    for m in (92e-6, 97.3e-6, 100e-6, 104e-6, 111e-6):
        code = trimlaw.code_for(m)
        assert abs(trimlaw.fs_at(code, m) / 100e-6 - 1) < 0.0075   # half of the largest step


@pytest.mark.parametrize("arg", ["1", "120e-6", "80e-6", "inf", "abc", "", "  "])
def test_command_rejects(arg):
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "trimlaw.py"), arg],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "error" in r.stderr and "trim_code" not in r.stdout


def test_command_prints_code():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "trimlaw.py"), "93.1e-6"],
                       capture_output=True, text=True)
    assert r.returncode == 0
    assert "trim_code = 14" in r.stdout


def test_command_without_argument():
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "trimlaw.py")], capture_output=True, text=True)
    assert r.returncode == 2
