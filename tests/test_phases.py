"""Tests of benches/post/phases.py, the verdict of make phases."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
ENDED = "works = 1\nTotal analysis time (seconds) = 150.2\n"
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 9.686e-06, timestep = 1.25e-21\n" + ENDED


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "benches/post/phases.py"), *map(str, folders)],
                          capture_output=True, text=True)


def write(folder, bench, point, text):
    log = folder / "spec" / bench / point / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_every_run_ended(tmp_path):
    write(tmp_path, "top", "tt_ten_3e-07", ENDED)
    write(tmp_path, "cal", "tt_ten_3e-07", ENDED)
    done = run(tmp_path)
    assert done.returncode == 0 and "2 runs, 0 stopped" in done.stdout


def test_a_stop_or_an_unfinished_run_fails(tmp_path):
    write(tmp_path, "top", "tt_ten_3e-07", STOPPED)
    write(tmp_path, "cal", "tt_ten_3e-07", "works = 1\n")
    done = run(tmp_path)
    assert done.returncode == 1 and "2 stopped" in done.stdout
    assert "Timestep too small; time = 9.686e-06" in done.stdout


def test_no_logs_fails(tmp_path):
    assert run(tmp_path).returncode == 1
