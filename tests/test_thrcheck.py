"""Tests of benches/post/thrcheck.py, the comparison of make thr-check."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import thrcheck  # noqa: E402

RAMP = "assert_ua           =  3.98281e+01\ndeassert_ua         =  5.62307e+01\n"
HOLD = "hold_assert_ua      =  3.96000e+01\nhold_deassert_ua    =  5.60000e+01\n"


def test_differences_against_the_held_levels():
    rows = thrcheck.compare(RAMP, HOLD)
    assert rows["assert"][2] == pytest.approx(100 * (39.8281 / 39.6 - 1), abs=1e-9)
    assert rows["deassert"][2] == pytest.approx(100 * (56.2307 / 56.0 - 1), abs=1e-9)


@pytest.mark.parametrize("ramp, hold, why", [
    (RAMP, "", "hold_assert_ua"),
    (RAMP.replace("3.98281e+01", "failed"), HOLD, "assert_ua"),
    (RAMP + RAMP, HOLD, "assert_ua"),
    (RAMP, HOLD.replace("3.96000e+01", "0"), "not positive"),
])
def test_garbled_input_fails(ramp, hold, why):
    with pytest.raises(thrcheck.Garbled, match=why):
        thrcheck.compare(ramp, hold)


def run(tmp_path, ramp, hold):
    (tmp_path / "r.log").write_text(ramp)
    (tmp_path / "h.log").write_text(hold)
    return subprocess.run([sys.executable, str(ROOT / "benches/post/thrcheck.py"),
                           str(tmp_path / "r.log"), str(tmp_path / "h.log")],
                          capture_output=True, text=True)


def test_exit_codes(tmp_path):
    assert run(tmp_path, RAMP, HOLD).returncode == 1          # 0.58 % apart
    close = HOLD.replace("3.96000e+01", "3.97000e+01")
    done = run(tmp_path, RAMP, close)
    assert done.returncode == 0 and "thr-check pass" in done.stdout
    assert run(tmp_path, RAMP, "").returncode == 2
