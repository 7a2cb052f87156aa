import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"
SCRIPT = ROOT / "benches" / "post" / "records.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def table(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def test_known_answer_and_stops_kept(tmp_path):
    out = tmp_path / "codes.csv"
    done = run("codes", CASES / "thr", out, "--stamp", "ef03518", "--target", "records-codes",
               "--expect", "code=0,5,15", "--date", "2026-01-02")
    assert done.returncode == 0, done.stderr
    head, rows = table(out)
    assert head == "# commit ef03518, make records-codes, 2026-01-02"
    assert [row["code"] for row in rows] == ["0", "5", "15"]

    ok = rows[1]
    assert ok["status"] == "ok" and ok["corner"] == "tt" and ok["temp_c"] == "27"
    assert float(ok["assert_ua"]) == pytest.approx(40.0831)
    assert float(ok["deassert_ua"]) == pytest.approx(57.1532)
    assert float(ok["hyst_db"]) == pytest.approx(3.0816)
    assert ok["seconds"] == "223"

    # a stopped run and a failed measure keep their rows, with no figures
    stopped = rows[2]
    assert stopped["status"] == "stopped" and "Timestep too small" in stopped["reason"]
    assert stopped["assert_ua"] == ""
    failed = rows[0]
    assert failed["status"] == "stopped" and "t_rise" in failed["reason"]
    assert failed["assert_ua"] == "" and failed["hyst_db"] == ""


def test_offset_figures_from_post_and_post_error_kept(tmp_path):
    out = tmp_path / "offset.csv"
    done = run("offset", CASES / "offset", out, "--stamp", "x", "--target", "records-cal", "--expect", "sample=0,1,2")
    assert done.returncode == 0, done.stderr
    _, rows = table(out)
    assert [row["seed"] for row in rows] == ["1", "1", "2"]
    assert float(rows[1]["before_ua"]) == pytest.approx(0.684033)
    assert float(rows[1]["final_code"]) == 34
    assert rows[2]["status"] == "no value" and "does not cross zero" in rows[2]["reason"]


def test_corner_names_keep_their_underscores():
    assert records.corner("ss_cold_code_15.0_sample_7") == "ss_cold"
    assert records.corner("tt_code_5.0_temp_-20.0") == "tt"
    assert records.corner("ff_hot_low") == "ff_hot_low"


@pytest.fixture
def copied(tmp_path):
    shutil.copytree(CASES / "thr", tmp_path / "thr")
    return tmp_path / "thr" / "spec" / "thr"


def test_garbled_value_fails(copied, tmp_path):
    log = copied / "tt_code_5.0" / "run.log"
    log.write_text(log.read_text().replace("4.00831e+01", "4.00831e+01x"))
    done = run("codes", copied.parents[1], tmp_path / "c.csv", "--stamp", "x", "--target", "t")
    assert done.returncode == 2 and "assert_ua is not a number" in done.stderr
    assert not (tmp_path / "c.csv").exists()


def test_garbled_title_fails(copied, tmp_path):
    deck = copied / "tt_code_5.0" / "run.sp"
    deck.write_text("* thr\n" + deck.read_text())
    done = run("codes", copied.parents[1], tmp_path / "c.csv", "--stamp", "x", "--target", "t")
    assert done.returncode == 2 and "title line" in done.stderr


def test_missing_log_fails(copied, tmp_path):
    (copied / "tt_code_5.0" / "run.log").unlink()
    done = run("codes", copied.parents[1], tmp_path / "c.csv", "--stamp", "x", "--target", "t")
    assert done.returncode == 2 and "run.log missing" in done.stderr


def test_missing_run_fails(copied, tmp_path):
    shutil.rmtree(copied / "tt_code_15.0")
    done = run("codes", copied.parents[1], tmp_path / "c.csv", "--stamp", "x", "--target", "t",
               "--expect", "code=0,5,15")
    assert done.returncode == 2 and "expected" in done.stderr


def test_missing_folder_fails(tmp_path):
    done = run("cal", tmp_path / "none", tmp_path / "c.csv", "--stamp", "x", "--target", "t")
    assert done.returncode == 2 and "no such folder" in done.stderr


def test_unfinished_log_is_a_stopped_row(copied, tmp_path):
    log = copied / "tt_code_5.0" / "run.log"
    log.write_text(log.read_text().split("Total analysis")[0])
    done = run("codes", copied.parents[1], tmp_path / "c.csv", "--stamp", "x", "--target", "t")
    assert done.returncode == 0, done.stderr
    _, rows = table(tmp_path / "c.csv")
    row = next(row for row in rows if row["code"] == "5")
    assert row["status"] == "stopped" and "before ngspice finished" in row["reason"] and row["assert_ua"] == ""
