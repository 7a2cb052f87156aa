import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import pex_reduce  # noqa: E402
import well_cases  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pex_fingers.spice"
WELLS = ROOT / "tests" / "cases" / "pex_wells.spice"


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
    gds = well_cases.write("labelled", tmp_path / "labelled.gds")
    out = tmp_path / "r.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_reduce.py"), str(WELLS), str(gds), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text().startswith("* written by layout/pex_reduce.py")
    assert "2 MOS fingers in 2 instances, 0 tied dummies dropped; 1 wells added" in run.stdout


@pytest.mark.parametrize("text", ["", "X0 a b c d sg13_lv_nmos w=1u l=1u\n", ".subckt c a\nC0 a 0 1x\n.ends c\n"])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        pex_reduce.reduce(text)


def test_missing_file_fails(tmp_path):
    gds = well_cases.write("labelled", tmp_path / "labelled.gds")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_reduce.py"), str(tmp_path / "none.spice"),
                          str(gds), str(tmp_path / "r.spice")], capture_output=True, text=True)
    assert run.returncode != 0



def with_wells(name, tmp_path):
    gds = well_cases.write(name, tmp_path / f"{name}.gds")
    text, _ = pex_reduce.reduce(WELLS.read_text())
    return pex_reduce.add_wells(text, str(gds))


def test_well_capacitor_added(tmp_path):
    text, count = with_wells("labelled", tmp_path)
    caps = [ln.split() for ln in text.splitlines() if ln.startswith("Cwell")]
    assert count == 1 and len(caps) == 1
    # 50 um2 and 30 um at 0.50 V from the kit's ddnwpsub: 2.46 + 11.99 + 4.56 fF
    assert caps[0][1:3] == ["Y", "VSS"]
    assert float(caps[0][3]) == pytest.approx(19.02e-15, rel=2e-3)
    assert text.splitlines().index(next(ln for ln in text.splitlines() if ln.startswith("Cwell"))) < \
        text.splitlines().index(".ends core")


def test_well_cap_against_bias():
    at_zero = pex_reduce.well_cap(50, 30, 0.0)
    assert at_zero == pytest.approx(70.13e-18 * 50 + 471.3008e-18 * 30 + 389.8354e-18 * 14.4)
    assert pex_reduce.well_cap(50, 30, 0.5) < at_zero
    assert pex_reduce.well_cap(100, 30, 0.5) > pex_reduce.well_cap(50, 30, 0.5)


@pytest.mark.parametrize("name", ["no_well", "unlabelled", "unknown_net"])
def test_well_cases_that_fail(name, tmp_path):
    with pytest.raises(ValueError):
        with_wells(name, tmp_path)


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "r.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_reduce.py"), str(CASE),
                          str(tmp_path / "none.gds"), str(out)], capture_output=True, text=True)
    assert run.returncode != 0 and not out.exists()
