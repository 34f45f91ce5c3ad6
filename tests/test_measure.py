import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import measure  # noqa: E402
import trim  # noqa: E402


def band_pass(frequency, centre, q):
    ratio = frequency / centre
    return 1.0 / numpy.sqrt(1.0 + q * q * (ratio - 1.0 / ratio) ** 2)


# read_columns

def test_read_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e6 2.0\n 2e6 3.0\n\n 3e6 4.0\n")
    x, y = measure.read_columns(path)
    assert list(x) == [1e6, 2e6, 3e6] and list(y) == [2.0, 3.0, 4.0]


def test_read_columns_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_columns(tmp_path / "none.txt")


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 2.0\n2e6 x\n3e6 4.0\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_columns(path)
    path.write_text("1e6 2.0 5\n2e6 3.0\n3e6 4.0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(path)
    path.write_text("1e6 nan\n2e6 3.0\n3e6 4.0\n")
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.read_columns(path)


# ac_peak

@pytest.mark.parametrize("q", [0.5, 1.0, 2.0])
def test_ac_peak_known(q):
    frequency = numpy.logspace(5, 7.3, 400)
    centre, peak, found_q = measure.ac_peak(frequency, 3e-6 * band_pass(frequency, 2.0e6, q))
    assert centre == pytest.approx(2.0e6, rel=2e-3)
    assert peak == pytest.approx(3e-6, rel=2e-3)
    assert found_q == pytest.approx(q, rel=1e-2)


def test_ac_peak_edge_and_garbled():
    frequency = numpy.logspace(6.5, 7, 50)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.ac_peak(frequency, band_pass(frequency, 1e6, 1))
    with pytest.raises(measure.MeasureError):
        measure.ac_peak(frequency[::-1], band_pass(frequency, 4e6, 1))
    with pytest.raises(measure.MeasureError):
        measure.ac_peak(frequency[:3], band_pass(frequency[:3], 4e6, 1))


def test_ac_peak_band_edge_outside():
    frequency = numpy.logspace(6.2, 6.4, 80)
    with pytest.raises(measure.MeasureError, match="-3 dB"):
        measure.ac_peak(frequency, band_pass(frequency, 2e6, 1))


# crossings and period

def test_period_known():
    time = numpy.linspace(0, 10e-6, 20001)
    value = 0.8 + 0.01 * numpy.sin(2 * math.pi * 2.2e6 * time)
    assert measure.period(time, value, 0.8) == pytest.approx(1 / 2.2e6, rel=1e-4)


def test_crossings_direction():
    time = numpy.linspace(0, 1e-6, 10001)
    value = numpy.sin(2 * math.pi * 1e6 * time - 0.3)
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising[0] == pytest.approx(0.3 / (2 * math.pi * 1e6), rel=1e-3)
    assert falling[0] == pytest.approx((0.3 + math.pi) / (2 * math.pi * 1e6), rel=1e-3)


def test_period_too_short():
    time = numpy.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.period(time, numpy.sin(2 * math.pi * 2e6 * time), 0.0)


# thd

def test_thd_known():
    time = numpy.linspace(0, 5e-6, 50001)
    phase = 2 * math.pi * 2e6 * time
    value = 5e-6 * numpy.sin(phase) + 0.1e-6 * numpy.sin(2 * phase) + 0.05e-6 * numpy.cos(3 * phase)
    assert measure.thd(time, value, 2e6) == pytest.approx(100 * math.hypot(0.1, 0.05) / 5, rel=1e-2)


def test_thd_pure_and_short():
    time = numpy.linspace(0, 3e-6, 30001)
    assert measure.thd(time, numpy.sin(2 * math.pi * 2e6 * time), 2e6, cycles=4) < 1e-3
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.thd(time[:1000], numpy.sin(2 * math.pi * 2e6 * time[:1000]), 2e6)


# amplitude

def test_amplitude():
    time = numpy.linspace(0, 10e-6, 10001)
    value = 0.9 + 0.02 * numpy.sin(2 * math.pi * 2e6 * time)
    assert measure.amplitude(time, value, 2e-6, 8e-6) == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, value, 20e-6, 30e-6)


# toggle_time

def test_toggle_time_steady():
    edges = [3e-6 + index * 0.25e-6 for index in range(88)]
    assert measure.toggle_time(edges, 1e-6, 25e-6, 0.25e-6) == pytest.approx(2e-6)


def test_toggle_time_ring_then_steady():
    ring = [1.2e-6, 1.45e-6, 1.7e-6]
    steady = [5e-6 + index * 0.25e-6 for index in range(80)]
    assert measure.toggle_time(ring + steady, 1e-6, 25e-6, 0.25e-6) == pytest.approx(4e-6)


def test_toggle_time_damped():
    ring = [1.2e-6 + index * 0.25e-6 for index in range(12)]
    assert measure.toggle_time(ring, 1e-6, 25e-6, 0.25e-6) == 1000.0
    assert measure.toggle_time([], 1e-6, 25e-6, 0.25e-6) == 1000.0


def test_toggle_time_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.toggle_time([2e-6], 1e-6, 25e-6, 0)


# step_max_pct

def test_step_max_both_orders():
    rising = [1.00, 1.01, 1.04, 1.05]
    assert measure.step_max_pct(rising) == pytest.approx(100 * 0.03 / 1.01)
    assert measure.step_max_pct(rising[::-1]) == pytest.approx(100 * 0.03 / 1.04)


def test_step_max_bad():
    with pytest.raises(measure.MeasureError):
        measure.step_max_pct([1.0])
    with pytest.raises(measure.MeasureError):
        measure.step_max_pct([1.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.step_max_pct([1.0, -1.0])


def test_period_after_known():
    time = numpy.linspace(0, 10e-6, 100001)
    value = numpy.sin(2 * math.pi * (1.5e6 * time + 0.2e12 * numpy.clip(time - 5e-6, 0, None) ** 2))
    assert measure.period_after(time, value, 0.0, 1e-6, 4) == pytest.approx(1 / 1.5e6, rel=1e-4)
    late = measure.period_after(time, value, 0.0, 6e-6, 2)
    assert late < 1 / 1.5e6
    with pytest.raises(measure.MeasureError):
        measure.period_after(time, value, 0.0, 9e-6, 8)


def test_period_after_skip():
    time = numpy.linspace(0, 10e-6, 100001)
    value = numpy.sin(2 * math.pi * (1e6 * time + 0.25e12 * numpy.clip(time - 3e-6, 0, None) ** 2))
    early = measure.period_after(time, value, 0.0, 0.5e-6, 2)
    skipped = measure.period_after(time, value, 0.0, 0.5e-6, 2, skip=2)
    assert early == pytest.approx(1e-6, rel=1e-4)
    assert skipped < 0.9e-6
    with pytest.raises(measure.MeasureError, match="7 needed"):
        measure.period_after(time[:40001], value[:40001], 0.0, 0.5e-6, 4, skip=2)
    with pytest.raises(measure.MeasureError):
        measure.period_after(time, value, 0.0, 0.5e-6, 2, skip=-1)


# edge_count and sar_search

def test_edge_count():
    assert measure.edge_count(2.1e6, 32e-6) == 134
    assert measure.edge_count(2.11e6, 32e-6) == 135
    with pytest.raises(measure.MeasureError):
        measure.edge_count(2e6, 0)


def test_reciprocal_count():
    assert measure.reciprocal_count(180e3, 8e6, 4) == 177
    assert measure.reciprocal_count(160e3, 8e6, 4) == 200
    for bad in (0.0, -1e5, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.reciprocal_count(bad, 8e6, 4)


@pytest.mark.parametrize("target", [0, 50, 137, 200, 1000])
def test_sar_search_matches_exhaustive(target):
    def count_at(code):
        return measure.edge_count(1.2e6 * ((36 + code) / 68) ** 0.75 * 1.5, 32e-6)

    expected = max([code for code in range(64) if count_at(code) <= target], default=0)
    assert measure.sar_search(count_at, target) == expected


def test_sar_search_direction():
    trials = []

    def count_at(code):
        trials.append(code)
        return code

    assert measure.sar_search(count_at, 40) == 40
    assert trials[0] == 32 and trials[1] == 48


def test_sar_search_falling():
    trials = []

    def count_at(code):
        trials.append(code)
        return 100 - code

    assert measure.sar_search(count_at, 60, rising=False) == 39
    assert trials == [32, 48, 40, 36, 38, 39]
    assert measure.sar_search(count_at, 60) == 0


# bracket_search

def power_rates(scale, exponent=0.72):
    return lambda code: 2 * scale * ((36 + code) / 68) ** exponent * 32e-6


@pytest.mark.parametrize("scale", [1.2e6, 1.8e6, 2.6e6])
@pytest.mark.parametrize("target", [0, 60, 100, 111, 137, 200, 1000])
def test_bracket_search_matches_sar(scale, target):
    rate_at = power_rates(scale)
    trials = []

    def count_at(code):
        trials.append(code)
        return math.floor(rate_at(code))

    expected = measure.sar_search(lambda code: math.floor(rate_at(code)), target)
    assert measure.bracket_search(count_at, target, rate_at, 36) == expected
    assert trials[0] == 32
    assert len(trials) == len(set(trials)) <= 4


def test_bracket_search_other_exponent():
    rate_at = power_rates(1.7e6, exponent=1.1)
    count_at = lambda code: math.floor(rate_at(code))
    for target in range(60, 200, 7):
        assert measure.bracket_search(count_at, target, rate_at, 36) == measure.sar_search(count_at, target)


def test_bracket_search_falling_counts():
    rates = {code: 150.0 - code for code in range(64)}
    rates[33] = 200.0
    count_at = lambda code: math.floor(rates[code])
    for target in (100, 120, 140):
        assert measure.bracket_search(count_at, target, rates.get, 36) == measure.sar_search(count_at, target)


def test_bracket_search_bad_rate():
    with pytest.raises(measure.MeasureError):
        measure.bracket_search(lambda code: 5, 4, lambda code: float("nan"), 36, limit=3)


# bracket_search, falling count of range 1

def reciprocal_rates(scale, exponent=1.2, offset=49):
    return lambda code: 4 * 8e6 / (scale * ((offset + code) / (offset + 32)) ** exponent)


def bit_by_bit(count_at, target):
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if count_at(code | bit) > target:
            code |= bit
    return code


@pytest.mark.parametrize("scale", [1.1e5, 1.6e5, 2.2e5])
@pytest.mark.parametrize("target", [0, 120, 160, 178, 200, 260, 1000])
def test_bracket_search_falling_matches_bit_by_bit(scale, target):
    rate_at = reciprocal_rates(scale)
    trials = []

    def count_at(code):
        trials.append(code)
        return math.floor(rate_at(code))

    expected = bit_by_bit(lambda code: math.floor(rate_at(code)), target)
    assert measure.bracket_search(count_at, target, rate_at, 49, rising=False) == expected
    assert measure.sar_search(lambda code: math.floor(rate_at(code)), target, rising=False) == expected
    assert trials[0] == 32
    assert len(trials) == len(set(trials)) <= 5


def test_bracket_search_falling_known():
    rate_at = reciprocal_rates(1.6e5)
    count_at = lambda code: math.floor(rate_at(code))
    assert [count_at(code) for code in (39, 40, 41)] == [181, 178, 176]
    assert measure.bracket_search(count_at, 178, rate_at, 49, rising=False) == 39
    assert measure.bracket_search(count_at, 177, rate_at, 49, rising=False) == 40
    assert measure.sar_search(count_at, 178) == 0


def test_bracket_search_falling_other_exponent():
    rate_at = reciprocal_rates(1.5e5, exponent=0.6)
    count_at = lambda code: math.floor(rate_at(code))
    for target in range(150, 260, 7):
        assert measure.bracket_search(count_at, target, rate_at, 49, rising=False) == bit_by_bit(count_at, target)


def test_bracket_search_falling_rising_counts():
    rates = {code: 100.0 + code for code in range(64)}
    rates[33] = 50.0
    count_at = lambda code: math.floor(rates[code])
    for target in (110, 120, 140):
        assert measure.bracket_search(count_at, target, rates.get, 49, rising=False) == bit_by_bit(count_at, target)


def test_bracket_search_falling_bad_rate():
    with pytest.raises(measure.MeasureError):
        measure.bracket_search(lambda code: 300 - code, 200, lambda code: -1.0, 49, limit=3, rising=False)
    with pytest.raises(measure.MeasureError):
        measure.bracket_search(lambda code: 300 - code, 200, lambda code: float("nan"), 49, limit=3, rising=False)


# phasor

def test_phasor_known():
    time = numpy.linspace(0, 6e-6, 60001)
    value = 3e-6 * numpy.cos(2 * math.pi * 1.5e6 * time + 0.4) + 1e-6 * numpy.cos(2 * math.pi * 2.5e6 * time - 1.1)
    low = measure.phasor(time, value, 1.5e6, 2e-6, 6)
    high = measure.phasor(time, value, 2.5e6, 2e-6, 10)
    assert abs(low) == pytest.approx(3e-6, rel=1e-3)
    assert math.remainder(numpy.angle(low) - (0.4 + 2 * math.pi * 1.5e6 * 2e-6), 2 * math.pi) == pytest.approx(0, abs=2e-3)
    assert abs(high) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, value, 1.5e6, 5e-6, 6)


def response(frequency, centre, q, gain=0.9):
    return gain / (1 + 1j * q * (frequency / centre - centre / frequency))


# three_tone_centre

@pytest.mark.parametrize("centre,q", [(2.0e6, 1.0), (1.7e6, 0.8), (2.3e6, 1.25)])
def test_three_tone_centre_known(centre, q):
    tones = [(f, response(f, centre, q)) for f in (1.5e6, 2.0e6, 2.5e6)]
    found, found_q = measure.three_tone_centre(tones)
    assert found == pytest.approx(centre, rel=1e-9)
    assert found_q == pytest.approx(q, rel=1e-9)
    found_reversed, _ = measure.three_tone_centre(tones[::-1])
    assert found_reversed == pytest.approx(centre, rel=1e-9)


def test_three_tone_centre_bad():
    with pytest.raises(measure.MeasureError):
        measure.three_tone_centre([(1.5e6, 1.0), (2.5e6, 1.0)])
    with pytest.raises(measure.MeasureError):
        measure.three_tone_centre([(1.5e6, 1.0), (1.5e6, 1.0), (2.5e6, 1.0)])
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.three_tone_centre([(f, response(f, 3.5e6, 1)) for f in (1.5e6, 2.0e6, 2.5e6)])
    with pytest.raises(measure.MeasureError):
        measure.three_tone_centre([(1.5e6, 1.0), (2.0e6, 0.5), (2.5e6, 1.0)])


# device_table

def test_device_table(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
                    "     device m.xdut.x1.msky m.xdut.x2.msky\n"
                    "      model nlowvt plowvt\n"
                    "         id 1e-05 -2e-05\n        vgs 0.6 -0.7\n        vds 0.5 -0.05\n      vdsat 0.1 -0.1\n")
    devices = measure.device_table(path)
    assert devices["m.xdut.x1.msky"]["vds"] == 0.5
    assert devices["m.xdut.x2.msky"]["id"] == -2e-05


def test_device_table_garbled(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("     device a b\n         id 1 2\n        vgs 1\n")
    with pytest.raises(measure.MeasureError, match="values"):
        measure.device_table(path)
    path.write_text("     device a\n         id 1\n")
    with pytest.raises(measure.MeasureError, match="complete"):
        measure.device_table(path)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.device_table(tmp_path / "none.txt")


# fit_power

def test_fit_power_known():
    codes = [0, 16, 32, 48, 63]
    frequencies = [measure.power_law(code, 2.1e6, 0.74, 36) for code in codes]
    fc, k = measure.fit_power(codes, frequencies, 36)
    assert fc == pytest.approx(2.1e6, rel=1e-9)
    assert k == pytest.approx(0.74, rel=1e-9)
    assert measure.power_law(40, fc, k, 36) == pytest.approx(2.1e6 * (76 / 68) ** 0.74, rel=1e-9)


def test_fit_power_falling_and_bad():
    fc, k = measure.fit_power([0, 63], [2e6, 1e6], 36)
    assert k < 0
    with pytest.raises(measure.MeasureError):
        measure.fit_power([0], [1e6], 36)
    with pytest.raises(measure.MeasureError):
        measure.fit_power([0, 63], [1e6, 0.0], 36)
    with pytest.raises(measure.MeasureError):
        measure.fit_power([5, 5], [1e6, 2e6], 36)


# trim switches

def test_trim_range():
    assert trim.signoff_range("0") == 0
    assert trim.signoff_range("1") == 1
    assert trim.signoff_range("1.0") == 1
    for bad in ("2", "0.5", "-1", "", "low", "nan"):
        with pytest.raises(measure.MeasureError):
            trim.signoff_range(bad)


def test_trim_tone_low():
    assert trim.tone_low("1") and not trim.tone_low("") and not trim.tone_low("0")
    with pytest.raises(measure.MeasureError):
        trim.tone_low("yes")


def test_trim_missing_constants():
    assert trim.target_count("cal_target_low") > 0
    assert trim.offset_units("LOW_EXTRA_UNITS") > 0
    with pytest.raises(measure.MeasureError, match="no cal_target_high"):
        trim.target_count("cal_target_high")
    with pytest.raises(measure.MeasureError, match="no HIGH_EXTRA_UNITS"):
        trim.offset_units("HIGH_EXTRA_UNITS")


def test_range_value():
    assert measure.range_value("0") == 0
    assert measure.range_value("1.0") == 1
    for bad in ("2", "0.5", "low", ""):
        with pytest.raises(measure.MeasureError):
            measure.range_value(bad)
