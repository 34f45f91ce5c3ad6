import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "frozen"))
import measure  # noqa: E402

HEADER = "/work/main/runs/review/header.py"

sys.path.insert(0, "/work/main/bench")
from trim import FIXTURE as TRIM_FIXTURE  # noqa: E402

# these runs released kick and osc at 2 us, trim releases them at 0.5 us
FIXTURE = TRIM_FIXTURE.replace(" 0.5u ", " 2u ").replace(" 0.501u ", " 2.001u ")


def deck(corner, cells, code, oscillating, tone, control):
    lines = [f"wescaf whole circuit, {corner}, code {code}"]
    header = subprocess.run([sys.executable, HEADER, corner], capture_output=True, text=True, check=True).stdout
    lines += header.splitlines()[1:]
    for name in ["copier", "dac", "vmid", "modesw", "comparator", "wescaf_analog", "common"]:
        suffix = "inc" if name == "common" else "spice"
        lines.append(f".include {HERE / 'frozen' / (name + '.' + suffix)}")
    lines += [f".include {path}" for path in cells]
    lines.append(f".include {HERE / 'buf_2.spice'}")
    lines.append(".option klu")
    lines.append(f".param code={code}")
    lines.append(f".param osc_on={int(oscillating)} kick_on={int(oscillating)}")
    lines.append(f".param tone_amplitude={tone[0]} tone_frequency={tone[1]}")
    lines.append(FIXTURE)
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    if os.environ.get("REUSE") and (folder / f"{name}.log").exists() and (folder / f"{name}.txt").exists():
        return
    (folder / f"{name}.sp").write_text(text)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(HERE / "init")}
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env, check=True)


def main():
    corner, code, out = sys.argv[1], int(sys.argv[2]), pathlib.Path(sys.argv[3]).resolve()
    cells = [str(pathlib.Path(path).resolve()) for path in sys.argv[4:]]
    what = os.environ.get("WHAT", "filter,tone,osc").split(",")
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    if "filter" in what or "tone" in what:
        ngspice(out, "ac", deck(corner, cells, code, False, (0, 1e6), [
            "save i(vsense_bp)", "ac dec 200 0.3meg 12meg", "let magnitude = mag(i(vsense_bp))", "wrdata ac.txt magnitude"]))
        frequency, magnitude = measure.read_columns(out / "ac.txt")
        centre, _, q = measure.ac_peak(frequency, magnitude)
        results.update(f0_mhz=centre / 1e6, q=q)
    if "tone" in what:
        stop = 3e-6 + 4 / centre
        ngspice(out, "tone", deck(corner, cells, code, False, ("5u", f"{centre:.6g}"), [
            "save i(vsense_bp) i(vdd)", f"tran 1n {stop:.4g} 0 2n", "let supply = -i(vdd)", "wrdata tone.txt i(vsense_bp) supply"]))
        time, output, _, supply = measure.read_columns(out / "tone.txt", 4)
        results["thd_pct"] = measure.thd(time, output, centre, cycles=4)
        last = time >= time[-1] - 4 / centre
        results["idd_ma"] = 1e3 * float(supply[last].mean())
    if "osc" in what:
        start = 5e-6
        ngspice(out, "osc", deck(corner, cells, code, True, (0, 1e6), [
            "save v(osc_sq)", "tran 2n 11u 0 4n", "wrdata osc.txt v(osc_sq)"]))
        time, square = measure.read_columns(out / "osc.txt")
        vdd = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89}[corner]
        edges = measure.crossings(time, square, vdd / 2)
        edges = edges[edges >= start]
        frequency = 8 / (edges[8] - edges[0])
        results["osc_mhz"] = frequency / 1e6
        if "f0_mhz" in results:
            results["osc_ratio"] = frequency / 1e6 / results["f0_mhz"]
    print(" ".join(f"{key} = {value:.4g}" for key, value in results.items()))


if __name__ == "__main__":
    main()
