"""Tests of benches/post/null.py, the offset and cal benches' figures.

Each case is a run log written out here (tests/cases/null_*.log) with a known answer."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import null  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(final, points):
    """A run log as ngspice prints the decks' measures (name = value, padded)."""
    lines = ["some ngspice output", f"final_code          =  {float(final):e}"]
    for n, (code, dv, sig) in enumerate(points):
        lines += [f"sweep_code_{n}        =  {float(code):e}", f"o2_{n} = 0.5",
                  f"sweep_dv_{n}          =  {dv!r}", f"sweep_sig_{n}         =  {sig!r}"]
    return "\n".join(lines) + "\n"


def linear(null_at, codes, slope=-0.004):
    """dv falls by 4 mV a code and crosses zero at null_at; SIG is 1 while dv > 0."""
    return [(c, slope * (c - null_at), 1.0 if slope * (c - null_at) > 0 else 0.0) for c in codes]


def test_offset_known_null_both_signs():
    # null at 29.25, RTL ended on 29: residual +0.1 uA, before trim 0.4 x (29.25 - 32) = -1.1 uA
    got = null.figures("offset", log(29, linear(29.25, range(25, 34))))
    assert got["residual_ua"] == pytest.approx(0.1, abs=1e-9)
    assert got["before_ua"] == pytest.approx(-1.1, abs=1e-9)
    # the other sign: null at 40.6, RTL on 41: residual -0.16 uA, before +3.44 uA
    got = null.figures("offset", log(41, linear(40.6, range(37, 46))))
    assert got["residual_ua"] == pytest.approx(-0.16, abs=1e-9)
    assert got["before_ua"] == pytest.approx(3.44, abs=1e-9)


def test_offset_slope_sign_does_not_matter():
    # a rising dv gives the same crossing: the figure may not depend on the preamplifier's sign
    up = null.figures("offset", log(29, linear(29.25, range(25, 34), slope=+0.004)))
    assert up["residual_ua"] == pytest.approx(0.1, abs=1e-9)


def test_offset_scale_catches_factor_two():
    # a factor of 2 in the LSB or a swapped sign would move this well past the tolerance
    got = null.figures("offset", log(30, linear(31.5, range(26, 35))))
    assert got["residual_ua"] == pytest.approx(0.6, abs=1e-9)
    assert got["before_ua"] == pytest.approx(-0.2, abs=1e-9)


def test_cal_best_code_is_last_high():
    got = null.figures("cal", log(44, linear(44.7, range(40, 49))))
    assert got["best_code"] == 44
    assert got["code_err_lsb"] == 0
    got = null.figures("cal", log(43, linear(44.7, range(39, 48))))
    assert got["code_err_lsb"] == -1
    got = null.figures("cal", log(47, linear(44.7, range(43, 52))))
    assert got["code_err_lsb"] == 3


def test_cal_prints_the_fractional_null():
    got = null.figures("cal", log(44, linear(44.7, range(40, 49))))
    assert got["null_code"] == pytest.approx(44.7, abs=1e-9)
    # a null just past a code: the best code is the one below it, the margin 0.04 LSB
    got = null.figures("cal", log(33, linear(34.04, range(29, 38))))
    assert got["best_code"] == 34 and got["code_err_lsb"] == -1
    assert got["null_code"] == pytest.approx(34.04, abs=1e-9)
    assert got["null_agrees"] == 1


def test_cal_flags_a_trip_away_from_the_null():
    # ff_hot: dv crosses zero at 37.34 while SIG stays 1 up to code 38
    points = linear(37.34, range(34, 43), slope=-0.018)
    points = [(c, dv, 1.0 if c <= 38 else 0.0) for c, dv, _ in points]
    got = null.figures("cal", log(38, points))
    assert got["best_code"] == 38 and got["code_err_lsb"] == 0
    assert got["null_code"] == pytest.approx(37.34, abs=1e-9)
    assert got["null_agrees"] == 0


def test_cal_a_tie_at_a_code_agrees():
    # ss_cold: dv crosses at 29.994 and SIG is still 1 at code 30, 0.006 LSB away
    points = [(c, dv, 1.0 if c <= 30 else 0.0) for c, dv, _ in linear(29.994, range(26, 35))]
    got = null.figures("cal", log(30, points))
    assert got["best_code"] == 30 and got["null_agrees"] == 1


def test_cal_without_a_dv_crossing_has_no_null_code():
    # SIG brackets the best code while dv stays on one side: no null_code, never a made-up one
    points = [(c, 0.001, sig) for c, _, sig in linear(44.7, range(40, 49))]
    got = null.figures("cal", log(44, points))
    assert got["best_code"] == 44 and "null_code" not in got


def test_cal_ends_of_range_with_clamped_codes():
    # the deck clamps the swept code to 0..63, so codes repeat at the ends
    low = [max(0, c) for c in range(-3, 6)]
    assert null.figures("cal", log(0, linear(-5, low)))["best_code"] == 0
    high = [min(63, c) for c in range(59, 68)]
    assert null.figures("cal", log(63, linear(80, high)))["best_code"] == 63


def test_cal_needs_a_bracket_and_monotonic_sig():
    with pytest.raises(null.Garbled, match="bracket"):
        null.figures("cal", log(30, linear(50, range(26, 35))))
    points = linear(30.5, range(26, 35))
    points[6] = (points[6][0], points[6][1], 1.0)
    with pytest.raises(null.Garbled, match="monotonic"):
        null.figures("cal", log(30, points))


@pytest.mark.parametrize("text, why", [
    ("", "final_code"),
    ("final_code = 30\n", "no sweep points"),
    ("final_code = failed\n", "final_code"),
    (log(30, linear(30.5, range(26, 35))).replace("sweep_dv_3          =  ", "sweep_dv_3 = failed #", 1), "not a number"),
    (log(30, linear(30.5, range(26, 35))).rsplit("sweep_sig_8", 1)[0], "incomplete"),
    (log(30, linear(30.5, range(26, 35))).replace("sweep_code_4 ", "sweep_code_14 ", 1), "0..N"),
    (log(30, linear(60, range(26, 35))), "does not cross"),
    (log(30, list(reversed(linear(30.5, range(26, 35))))), "rising"),
    (log(30, linear(30.5, range(26, 35))) + "final_code = 31\n", "final_code"),
    (log(30, linear(30.5, range(26, 35))) + "sweep_sig_2 = 1\n", "twice"),
])
def test_garbled_input_fails(text, why):
    with pytest.raises(null.Garbled, match=why):
        null.figures("offset", text)


def test_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/null.py"), "offset", str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


@pytest.mark.parametrize("name", sorted(p.name for p in CASES.glob("null_*.log")))
def test_cases_on_disk(name):
    """tests/cases/null_*.log: logs with their expected figures in a first comment line."""
    text = (CASES / name).read_text()
    kind, *expected = text.splitlines()[0].lstrip("# ").split()
    got = null.figures(kind, text)
    for pair in expected:
        key, value = pair.split("=")
        assert got[key] == pytest.approx(float(value), abs=1e-6)
