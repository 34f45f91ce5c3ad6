import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import ratio  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ratio_band

def test_top_frequency_known_answer():
    assert ratio.top_frequency(111, 0) == pytest.approx(1.75e6)
    assert ratio.top_frequency(178, 1) == pytest.approx(4 * 8e6 / 179)


def test_top_frequency_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        ratio.top_frequency(-1, 0)


def test_ratio_band_known_answer():
    low, high = ratio.ratio_band(1.75e6, 0.0, ratio.LIMITS[0])
    assert low == pytest.approx(1.75 / 2.10)
    assert high == pytest.approx(1.75 / 1.90)
    low, high = ratio.ratio_band(1.75e6, 0.02, ratio.LIMITS[0])
    assert low == pytest.approx(0.833333, abs=1e-6)
    assert high == pytest.approx(0.902993, abs=1e-6)
    low, high = ratio.ratio_band(0.175e6, 0.02, ratio.LIMITS[1])
    assert low == pytest.approx(0.833333, abs=1e-6)
    assert high == pytest.approx(0.902993, abs=1e-6)


def test_ratio_band_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        ratio.ratio_band(0.0, 0.01, ratio.LIMITS[0])
    with pytest.raises(measure.MeasureError):
        ratio.ratio_band(1.75e6, -0.01, ratio.LIMITS[0])
    with pytest.raises(measure.MeasureError):
        ratio.ratio_band(1.75e6, 0.01, (2.10e6, 1.90e6))


# summary

def test_summary_known_answer():
    samples = [(0.86, 0.011), (0.88, 0.011), (0.84, 0.011), (0.92, 0.011), (0.83, 0.011)]
    figures = ratio.summary(samples, 1.75e6, ratio.LIMITS[0])
    assert figures["samples"] == 5
    assert figures["mean"] == pytest.approx(0.866)
    assert figures["sigma"] == pytest.approx(0.035777, abs=1e-6)
    assert figures["least"] == 0.83 and figures["greatest"] == 0.92
    assert figures["outside"] == 2 and figures["outside_share"] == pytest.approx(0.4)
    assert figures["f0_greatest"] == pytest.approx(1.75e6 / 0.83)
    assert figures["f0_least"] == pytest.approx(1.75e6 / (1.011 * 0.92))


# read_samples

def test_read_samples(tmp_path):
    path = values(tmp_path, [
        "osc_ratio_mismatch,tt sample 2,0.865,,schematic",
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
        "osc_step_mismatch,tt sample 2,1.14,%,schematic",
        "other,tt,5,,schematic",
    ])
    assert ratio.read_samples(path) == {"tt": [(0.867, pytest.approx(0.01036)), (0.865, pytest.approx(0.0114))]}


def test_read_samples_two_corners(tmp_path):
    path = values(tmp_path, [
        "osc_ratio_mismatch,fs_hot sample 1,0.912,,schematic",
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_ratio_mismatch,tt sample 2,0.865,,schematic",
        "osc_ratio_mismatch,fs_hot sample 2,0.931,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
        "osc_step_mismatch,fs_hot sample 2,0.95,%,schematic",
        "osc_step_mismatch,tt sample 2,1.14,%,schematic",
        "osc_step_mismatch,fs_hot sample 1,0.9,%,schematic",
    ])
    samples = ratio.read_samples(path)
    assert samples["tt"] == [(0.867, pytest.approx(0.01036)), (0.865, pytest.approx(0.0114))]
    assert samples["fs_hot"] == [(0.912, pytest.approx(0.009)), (0.931, pytest.approx(0.0095))]


def test_read_samples_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        ratio.read_samples(tmp_path / "values.csv")


def test_read_samples_garbled(tmp_path):
    path = values(tmp_path, [
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_ratio_mismatch,tt sample 2,failed,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
        "osc_step_mismatch,tt sample 2,1.14,%,schematic",
    ])
    with pytest.raises(measure.MeasureError, match="not a number"):
        ratio.read_samples(path)
    path.write_text("a;b;c\n1;2;3\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        ratio.read_samples(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="columns"):
        ratio.read_samples(path)


def test_read_samples_incomplete(tmp_path):
    path = values(tmp_path, [
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_ratio_mismatch,tt sample 3,0.865,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
        "osc_step_mismatch,tt sample 3,1.14,%,schematic",
    ])
    with pytest.raises(measure.MeasureError, match="do not run"):
        ratio.read_samples(path)
    path = values(tmp_path, [
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_ratio_mismatch,tt sample 2,0.865,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
    ])
    with pytest.raises(measure.MeasureError, match="do not run"):
        ratio.read_samples(path)
    path = values(tmp_path, ["osc_ratio_mismatch,tt,0.867,,schematic"])
    with pytest.raises(measure.MeasureError, match="names no sample"):
        ratio.read_samples(path)
    path = values(tmp_path, ["other,tt,5,,schematic"])
    with pytest.raises(measure.MeasureError, match="no samples"):
        ratio.read_samples(path)
    path = values(tmp_path, [
        "osc_ratio_mismatch,tt sample 1,0.867,,schematic",
        "osc_ratio_mismatch,tt sample 2,0.865,,schematic",
        "osc_step_mismatch,tt sample 1,1.036,%,schematic",
        "osc_step_mismatch,tt sample 2,1.14,%,schematic",
        "osc_ratio_mismatch,fs_hot sample 1,0.912,,schematic",
        "osc_step_mismatch,fs_hot sample 1,0.9,%,schematic",
    ])
    with pytest.raises(measure.MeasureError, match="at fs_hot, two or more"):
        ratio.read_samples(path)


# read_runs

def sample_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_read_runs(tmp_path):
    sample_run(tmp_path, "tt_range_1.0_sample_2", "osc_ratio = 0.92\nosc_step_pct = 1.2\n")
    sample_run(tmp_path, "tt_range_1.0_sample_1", "osc_ratio = 0.90\nosc_step_pct = 1.0\n")
    sample_run(tmp_path, "tt_range_1.0_sample_3", "measure.MeasureError: oscillator_code32: fewer than 6 periods\n")
    sample_run(tmp_path, "fs_hot_sample_1", "osc_ratio = 0.95\nosc_step_pct = 0.9\n")
    found, failed = ratio.read_runs(tmp_path)
    assert found["tt range=1.0"] == [(0.90, pytest.approx(0.010)), (0.92, pytest.approx(0.012))]
    assert found["fs_hot"] == [(0.95, pytest.approx(0.009))]
    assert failed == {"tt range=1.0": [3]}


def test_read_runs_garbled(tmp_path):
    sample_run(tmp_path, "tt_sample_1", "osc_ratio = 0.9\n")
    with pytest.raises(measure.MeasureError):
        ratio.read_runs(tmp_path)


def test_read_runs_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        ratio.read_runs(tmp_path / "nothing")
