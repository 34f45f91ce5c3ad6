import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "frozen"))
import measure  # noqa: E402

FIXTURE = """\
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6
isig 0 iin dc 0 ac 1 sin(0 {tone_amplitude} {tone_frequency})
xsensor iin 0 sensor
vkick_in kick_in 0 pwl(0 {vdd*kick_on} 2u {vdd*kick_on} 2.001u 0)
vosc_in osc_in 0 pwl(0 0 2u 0 2.001u {vdd*osc_on})
xkick kick_in kick vlogic 0 driver
xosc osc_in osc vlogic 0 driver
vc0 c0_in 0 {vdd*bit0}
vc1 c1_in 0 {vdd*bit1}
vc2 c2_in 0 {vdd*bit2}
vc3 c3_in 0 {vdd*bit3}
vc4 c4_in 0 {vdd*bit4}
vc5 c5_in 0 {vdd*bit5}
xc0 c0_in code0 vlogic 0 driver
xc1 c1_in code1 vlogic 0 driver
xc2 c2_in code2 vlogic 0 driver
xc3 c3_in code3 vlogic 0 driver
xc4 c4_in code4 vlogic 0 driver
xc5 c5_in code5 vlogic 0 driver
xdut iin bp lp hp br iref osc kick code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver
"""


def deck(corner, cells, code, oscillating, tone, control):
    lines = [f"wescaf whole circuit, {corner}, code {code}"]
    lines += (HERE / f"corner_{corner}.inc").read_text().splitlines()[1:]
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
