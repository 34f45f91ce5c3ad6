import csv
import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

CODE = 32
LIMITS = {0: (1.90e6, 2.10e6), 1: (0.190e6, 0.210e6)}
RATIO_ROW = "osc_ratio_mismatch"
STEP_ROW = "osc_step_mismatch"


def run():
    bench = trim.Trim()
    try:
        oscillator = bench.oscillator(CODE)
        step = bench.oscillator(CODE + 1) / oscillator - 1
        centre, _, _ = bench.filter_response(CODE)
    finally:
        bench.close()
    print(f"osc_ratio = {oscillator / centre:.5g}")
    print(f"osc_mhz = {oscillator / 1e6:.5g}")
    print(f"f0_mhz = {centre / 1e6:.5g}")
    print(f"osc_step_pct = {100 * step:.4g}")


def top_frequency(target, low_range):
    """Highest oscillator frequency that the search can end on.

    In range 0 the search ends on the largest code whose count floor(2 f window)
    is at most the target, in range 1 on the largest code whose count
    floor(4 clock / f) exceeds it. Either way the calibrated oscillator lies at
    or above top / (1 + step) and below or at top.
    """
    if target < 0:
        raise measure.MeasureError("top_frequency needs a target of 0 or more")
    if low_range:
        return trim.LOW_CYCLES * trim.CLOCK / (target + 1)
    return (target + 1) / (2 * trim.WINDOW)


def ratio_band(top, step, limits):
    """Least and greatest oscillator-to-filter ratio that keeps the calibrated f0 within its limits."""
    low, high = limits
    if top <= 0 or not 0 <= step < 1 or not 0 < low < high:
        raise measure.MeasureError("ratio_band needs a positive top, a step from 0 to 1 and rising limits")
    return top / high, top / ((1 + step) * low)


def read_samples(path):
    """Ratio and fractional DAC step of each mismatch sample, by corner, from a run's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in (RATIO_ROW, STEP_ROW):
                continue
            sample = re.fullmatch(r"(\S+(?: range=[01](?:\.0)?)?) sample (\d+)", line["where"] or "")
            if not sample:
                raise measure.MeasureError(f"{path}: {line['row']} at '{line['where']}' names no sample")
            corner, number = sample[1], int(sample[2])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}: {line['row']} {corner} sample {number} is not a number") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: {line['row']} {corner} sample {number} is not finite")
            found.setdefault(corner, {RATIO_ROW: {}, STEP_ROW: {}})[line["row"]][number] = value
    if not found:
        raise measure.MeasureError(f"{path}: no samples of {RATIO_ROW}")
    result = {}
    for corner, rows in found.items():
        ratios, steps = rows[RATIO_ROW], rows[STEP_ROW]
        if len(ratios) < 2:
            raise measure.MeasureError(f"{path}: {len(ratios)} samples of {RATIO_ROW} at {corner}, two or more needed")
        if set(ratios) != set(range(1, len(ratios) + 1)) or set(steps) != set(ratios):
            raise measure.MeasureError(f"{path}: the samples of {RATIO_ROW} and {STEP_ROW} at {corner} do not run from 1 to {len(ratios)}")
        result[corner] = [(ratios[number], steps[number] / 100) for number in sorted(ratios)]
    return result


def read_runs(folder):
    """Ratio and fractional DAC step of each mismatch sample from the runs' own logs, and the samples that gave none.

    signoff leaves no values for a row when any sample failed, so a run with
    failed samples is read from each sample's command.log instead.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such folder")
    found, failed = {}, {}
    for run in sorted(folder.iterdir()):
        sample = re.fullmatch(r"(\w+?)(?:_range_([01])(?:\.0)?)?_sample_(\d+)", run.name)
        if not sample:
            continue
        corner = sample[1] + (f" range={sample[2]}.0" if sample[2] else "")
        log = run / "command.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no such file")
        text = log.read_text()
        ratio = re.search(r"(?m)^osc_ratio = (\S+)$", text)
        step = re.search(r"(?m)^osc_step_pct = (\S+)$", text)
        if ratio and step:
            try:
                pair = (float(ratio[1]), float(step[1]) / 100)
            except ValueError:
                raise measure.MeasureError(f"{log}: a figure is not a number") from None
            found.setdefault(corner, {})[int(sample[3])] = pair
        elif "MeasureError" in text:
            failed.setdefault(corner, []).append(int(sample[3]))
        else:
            raise measure.MeasureError(f"{log}: neither figures nor an error")
    if not found:
        raise measure.MeasureError(f"{folder}: no sample runs with figures")
    return {corner: [runs[number] for number in sorted(runs)] for corner, runs in found.items()}, failed


def summary(samples, top, limits):
    ratios = [ratio for ratio, _ in samples]
    steps = [step for _, step in samples]
    outside = 0
    for ratio, step in samples:
        low, high = ratio_band(top, step, limits)
        if not low <= ratio <= high:
            outside += 1
    band_low, band_high = ratio_band(top, statistics.mean(steps), limits)
    return {
        "samples": len(samples),
        "mean": statistics.mean(ratios),
        "sigma": statistics.stdev(ratios),
        "least": min(ratios),
        "greatest": max(ratios),
        "step_mean": statistics.mean(steps),
        "step_greatest": max(steps),
        "band_low": band_low,
        "band_high": band_high,
        "f0_least": min(top / ((1 + step) * ratio) for ratio, step in samples),
        "f0_greatest": max(top / ratio for ratio in ratios),
        "outside": outside,
        "outside_share": outside / len(samples),
    }


def report(path):
    if pathlib.Path(path).is_dir():
        found, failed = read_runs(path)
    else:
        found, failed = read_samples(path), {}
    for corner, samples in found.items():
        low_range = int(" range=1" in corner)
        target = trim.target_count("cal_target_low" if low_range else "cal_target")
        figures = summary(samples, top_frequency(target, low_range), LIMITS[low_range])
        print(f"{corner} samples = {figures['samples']}")
        print(f"{corner} osc_ratio_mean = {figures['mean']:.5g}")
        print(f"{corner} osc_ratio_sigma = {figures['sigma']:.4g}")
        print(f"{corner} osc_ratio_least = {figures['least']:.5g}")
        print(f"{corner} osc_ratio_greatest = {figures['greatest']:.5g}")
        print(f"{corner} osc_step_pct_mean = {100 * figures['step_mean']:.4g}")
        print(f"{corner} osc_step_pct_greatest = {100 * figures['step_greatest']:.4g}")
        print(f"{corner} band_at_mean_step = {figures['band_low']:.5g} to {figures['band_high']:.5g}")
        print(f"{corner} f0_mhz_span = {figures['f0_least'] / 1e6:.5g} to {figures['f0_greatest'] / 1e6:.5g}")
        print(f"{corner} outside = {figures['outside']} of {figures['samples']} ({100 * figures['outside_share']:.3g} %)")
        lost = sorted(failed.get(corner, []))
        print(f"{corner} failed = {len(lost)} of {len(lost) + figures['samples']}"
              + (f" (samples {', '.join(str(number) for number in lost)})" if lost else ""))


if __name__ == "__main__":
    if len(sys.argv) == 1:
        run()
    elif len(sys.argv) == 2:
        try:
            report(sys.argv[1])
        except measure.MeasureError as error:
            sys.exit(f"ratio: {error}")
    else:
        sys.exit("usage: python3 bench/ratio.py [VALUES_CSV | RUN_FOLDER]")
