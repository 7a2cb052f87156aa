import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise as ch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_zero_crossing_interpolates():
    assert ch.zero_crossing([30, 31, 32, 33], [0.07, 0.02, -0.03, -0.08]) == pytest.approx(31.4)


def test_zero_crossing_needs_one_falling_crossing():
    with pytest.raises(ch.BenchError):
        ch.zero_crossing([30, 31, 32], [-0.1, 0.05, 0.1])
    with pytest.raises(ch.BenchError):
        ch.zero_crossing([30, 31, 32], [0.1, 0.05, 0.02])
    with pytest.raises(ch.BenchError):
        ch.zero_crossing([30, 31, 32, 33], [0.1, -0.1, 0.1, -0.1])


def test_time_constant_of_an_exponential():
    tau = 160.0
    u = [-1.0 + math.exp(-t / tau) for t in (40.0, 120.0, 200.0)]
    assert ch.time_constant_ns(*u) == pytest.approx(tau)


def test_time_constant_rejects_a_ramp_and_a_swapped_order():
    with pytest.raises(ch.BenchError):
        ch.time_constant_ns(0.0, 1.0, 2.0)
    with pytest.raises(ch.BenchError):
        ch.time_constant_ns(0.0, 1.0, 3.0)


def test_class_ab_mean_limits():
    # no rest current: the full-wave mean 2/pi of the peak; a large rest current: about A^2/(8 Iq)
    assert ch.class_ab_mean(40.0, 0.0) == pytest.approx(2.0 / math.pi * 40.0, rel=1e-3)
    assert ch.class_ab_mean(1.0, 100.0) == pytest.approx(1.0 / 800.0, rel=1e-3)


def test_fit_recovers_gain_and_rest_current():
    peaks = [10.0, 20.0, 28.28, 40.0, 56.57, 80.0, 113.1]
    means = [0.95 * ch.class_ab_mean(p, 3.2) for p in peaks]
    gain, iq = ch.fit_class_ab(peaks, means)
    assert gain == pytest.approx(0.95, rel=1e-3)
    assert iq == pytest.approx(3.2, abs=0.01)


def test_figures_and_missing_names():
    found = ch.figures("vt_0 = 1.5e-3\nnoise\nassert_ua               =  4.0e+01 from= 2\n")
    assert found == {"vt_0": 1.5e-3, "assert_ua": 40.0}
    with pytest.raises(ch.BenchError):
        ch.need(found, "vt_0", "vt_1")


def test_table_reads_columns_and_rejects_garbled_rows():
    columns = ch.table(CASES / "model_trim_sweep.txt")
    assert columns["v-sweep"] == [31.0, 32.0]
    assert columns["v(xana.rpr)"] == [0.05008, 0.050898]
    with pytest.raises(ch.BenchError):
        ch.table(CASES / "model_trim_garbled.txt")
    with pytest.raises(OSError):
        ch.table(CASES / "no_such_sweep.txt")


# the model's parameter reader: a whole file reads, and every kind of bad line stops the run
PARAMS = (CASES / "model_params.txt").read_text()


@pytest.fixture(scope="module")
def thr_image(tmp_path_factory):
    return ch.build_thr_case(tmp_path_factory.mktemp("thr_case"))


def test_parameter_file_reads(thr_image, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS)
    assert ch.model_assert_ua(thr_image, path, 5) == pytest.approx(40, rel=0.1)


@pytest.mark.parametrize("bad", [
    PARAMS.replace("tau_ns 159.8", "tau_ns"),
    PARAMS.replace("tau_ns 159.8", "tau_ns 159.8 ns"),
    PARAMS.replace("tau_ns 159.8", "tau_ns abc"),
    PARAMS.replace("tau_ns 159.8", "tau_ns 1.5e"),
    PARAMS.replace("tau_ns 159.8", "tau 159.8"),
    PARAMS.replace("ithr_ua_5 20.865", "ithr_ua_16 20.865"),
    PARAMS.replace("ithr_ua_5 20.865", "ithr_ua_5x 20.865"),
    PARAMS.replace("gain 1.006\n", "gain 1.006\n\n"),
    "",
])
def test_garbled_parameter_file_stops(thr_image, tmp_path, bad):
    path = tmp_path / "params.txt"
    path.write_text(bad)
    with pytest.raises(ch.BenchError):
        ch.model_assert_ua(thr_image, path, 5)
