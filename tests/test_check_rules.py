import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rule_cases  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "layout" / "check_rules.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def places(stdout):
    found = []
    for line in stdout.splitlines():
        if " at (" not in line:
            continue
        rule = line.split()[0]
        left, bottom, right, top = (float(v) for v in line.split(" at (")[1].replace(") to (", ", ")
                                    .replace(") um", "").split(", "))
        found.append((rule, left, bottom, right, top))
    return found


@pytest.mark.parametrize("name", sorted(rule_cases.CASES))
def test_case(name, tmp_path):
    gds = rule_cases.write(name, tmp_path / f"{name}.gds")
    result = run(gds)
    expected = rule_cases.CASES[name][1]
    found = places(result.stdout)
    assert result.returncode == (1 if expected else 0), result.stdout + result.stderr
    assert len(found) == len(expected), result.stdout
    for rule, x, y in expected:
        assert any(r == rule and left <= x <= right and bottom <= y <= top
                   for r, left, bottom, right, top in found), (rule, x, y, result.stdout)


def test_counts_printed(tmp_path):
    result = run(rule_cases.write("latchup", tmp_path / "latchup.gds"))
    assert "LU.b violations = 1" in result.stdout
    assert "wide-metal spacing violations = 0" in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 3)
    assert run(garbled).returncode == 2


def test_empty_cell(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert run(tmp_path / "empty.gds").returncode == 2


def test_wrong_top_cell(tmp_path):
    gds = rule_cases.write("clean", tmp_path / "clean.gds")
    assert run(gds, "nokit_cell").returncode == 2
