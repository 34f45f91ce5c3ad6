import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

FIT_CODES = (0, 16, 32, 48, 63)
CHECK_CODES = (8, 40)
RATIO_CODES = (0, 32, 63)


def run_model(folder, corner, target, offset):
    model = (trim.ROOT / "model" / "wescaf_model.sv").read_text()
    if not re.search(rf"parameter int OFFSET = {offset}\b", model):
        raise measure.MeasureError(f"model/wescaf_model.sv does not use the DAC offset of {offset} units")
    work = folder / "model"
    work.mkdir(exist_ok=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(work / "model.vvp"),
         "-s", "wescaf_model_top", "rtl/wescaf_cal.sv", "model/wescaf_model.sv", "model/wescaf_model_top.sv"],
        cwd=trim.ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(
        ["vvp", "-n", str(work / "model.vvp"), f"+params={folder / 'corners.txt'}", f"+corner={corner}", f"+target={target}"],
        cwd=trim.ROOT, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"(?m)^(code|cal_time_us) = ([0-9.]+)\s*$", result.stdout))
    if result.returncode != 0 or len(figures) != 2:
        raise measure.MeasureError(f"the model run failed, see {work / 'run.log'}")
    return int(figures["code"]), float(figures["cal_time_us"])


def check_range():
    # The logic's reciprocal counting of range 1 is not built, so the model has
    # nothing to run there and a run at range 1 fails.
    if measure.range_value(os.environ.get("SIGNOFF_RANGE", "0")) != 0:
        raise measure.MeasureError("the 200 kHz range of the logic and the model is not built")


def main():
    check_range()

    # A 3 percent agreement needs neither the trim search's 8 periods nor its
    # 4 ns steps, so 4 periods at 8 ns will do.
    bench = trim.Trim()
    bench.cycles = 4
    bench.largest_step = 8e-9
    corner = os.environ["SIGNOFF_CORNER"]
    offset = trim.offset_units()

    fit = [bench.oscillator(code) for code in FIT_CODES]
    fc, k = measure.fit_power(FIT_CODES, fit, offset)
    errors = [100.0 * abs(measure.power_law(code, fc, k, offset) / bench.oscillator(code) - 1.0) for code in CHECK_CODES]

    ratios = {code: bench.oscillator(code) / bench.filter_response(code)[0] for code in RATIO_CODES}
    bench.close()
    (bench.folder / "corners.txt").write_text(
        "# corner fc_mhz k ratio start_us, fitted to transistor oscillator runs\n"
        f"{corner} {fc / 1e6:.6f} {k:.6f} {ratios[32]:.6f} {trim.SETTLE * 1e6:.3f}\n")
    code, cal_time = run_model(bench.folder, corner, bench.target, offset)

    print(f"fc_mhz = {fc / 1e6:.5g}")
    print(f"k = {k:.4g}")
    print(f"freq_error_pct = {max(errors):.4g}")
    for ratio_code, ratio in ratios.items():
        print(f"osc_ratio_code{ratio_code} = {ratio:.4g}")
    print(f"model_code = {code}")
    print(f"cal_time_us = {cal_time:.5g}")


if __name__ == "__main__":
    main()
