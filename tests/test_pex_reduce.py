import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import pex_reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex_fingers.spice"


def reduced():
    text, _ = pex_reduce.reduce(CASE.read_text())
    return [ln.split() for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_fingers_merge_either_way_round():
    mos = [t for t in reduced() if t[0].startswith("XM")]
    n = [t for t in mos if t[5] == "sg13_lv_nmos"]
    assert len(n) == 1
    par = dict(p.split("=") for p in n[0][6:])
    assert par["m"] == "3" and par["w"] == "1u" and par["l"] == "0.13u"
    # drain and source areas summed over the three fingers, whichever way each was written
    assert sorted([float(par["ad"]) * 3, float(par["as"]) * 3]) == pytest.approx([0.6e-12, 1.0e-12])


def test_other_lengths_stay_apart_and_tied_dummies_go():
    mos = [t for t in reduced() if t[0].startswith("XM")]
    assert sorted(dict(p.split("=") for p in t[6:])["l"] for t in mos if t[5] == "sg13_lv_pmos") == ["0.13u", "0.5u"]
    assert not any(len(set(t[1:5])) == 1 for t in mos)


def test_everything_else_kept():
    lines = reduced()
    names = {t[0] for t in lines}
    assert {"X6", "X7", "C0", "C1"} <= names
    assert next(t for t in lines if t[0] == "C1")[1:] == ["A", "B", "0.2f"]


def test_command_line(tmp_path):
    out = tmp_path / "r.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_reduce.py"), str(CASE), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert out.read_text().startswith("* written by layout/pex_reduce.py")
    assert "6 MOS fingers in 3 instances, 1 tied dummies dropped" in run.stdout


@pytest.mark.parametrize("text", ["", "X0 a b c d sg13_lv_nmos w=1u l=1u\n", ".subckt c a\nC0 a 0 1x\n.ends c\n"])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        pex_reduce.reduce(text)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_reduce.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "r.spice")], capture_output=True, text=True)
    assert run.returncode != 0
