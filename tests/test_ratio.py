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

def test_ratio_band_known_answer():
    low, high = ratio.ratio_band(111, 32e-6, 0.0)
    assert low == pytest.approx(1.75 / 2.10)
    assert high == pytest.approx(1.75 / 1.90)
    low, high = ratio.ratio_band(111, 32e-6, 0.02)
    assert low == pytest.approx(0.833333, abs=1e-6)
    assert high == pytest.approx(0.902993, abs=1e-6)


def test_ratio_band_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        ratio.ratio_band(111, 0.0, 0.01)
    with pytest.raises(measure.MeasureError):
        ratio.ratio_band(111, 32e-6, -0.01)


# summary

def test_summary_known_answer():
    samples = [(0.86, 0.011), (0.88, 0.011), (0.84, 0.011), (0.92, 0.011), (0.83, 0.011)]
    figures = ratio.summary(samples, 111, 32e-6)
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
