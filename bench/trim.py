"""Calibrate the transistor-level circuit by successive approximation, then measure the filter."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
WINDOW = 256 / 8e6
KICK_END = 2.0e-6
SETTLE = 8.0e-6
CYCLES = 8

# long enough for 8 whole periods at the slowest oscillator (about 1 MHz at ss_hot, code 0)
MEASURE = 12.0e-6

FIXTURE = """\
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vlogic vlogic 0 {vdd}

* reference, 10 uA through 1 Mohm
iref_source 0 iref 10u
rref iref refrest 1meg
vrefrest refrest 0 0.6

* input through the sensor impedance
isig 0 iin dc 0 ac 1 sin(0 {tone_amplitude} {tone_frequency})
xsensor iin 0 sensor

* mode and code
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

* next stages
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver
"""

OSCILLATOR = """\
save v(osc_sq)
tran 2n {stop} 0 4n
wrdata oscillator.txt v(osc_sq)
"""

AC = """\
save i(vsense_bp)
ac dec 200 0.3meg 12meg
let magnitude = mag(i(vsense_bp))
wrdata ac.txt magnitude
"""

TONE = """\
save i(vsense_bp) i(vdd)
tran 1n {stop} 0 2n
let supply = -i(vdd)
wrdata tone.txt i(vsense_bp) supply
"""


class Trim:
    def __init__(self):
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.target = target_count()
        self.frequencies = {}
        self.runs = 0

    def simulate(self, name, code, control, osc_on=0, kick_on=0, amplitude=0.0, frequency=1e6):
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"wescaf trim, {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {ROOT / 'ip' / 'wescaf_analog.spice'}\n"
            f".include {ROOT / 'bench' / 'common.inc'}\n"
            f".option klu\n"
            f".param code={code} osc_on={osc_on} kick_on={kick_on}\n"
            f".param tone_amplitude={amplitude:.6g} tone_frequency={frequency:.6g}\n"
            f"{FIXTURE}\n.control\nset num_threads=1\n{control}.endc\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?im)^\s*error|singular matrix|timestep too small", text):
            raise measure.MeasureError(f"ngspice failed in {name}, see {log}")

    def oscillator(self, code):
        if code not in self.frequencies:
            name = f"oscillator_code{code}"
            stop = KICK_END + SETTLE + MEASURE
            self.simulate(name, code, OSCILLATOR.format(stop=f"{stop:.3g}").replace("oscillator.txt", f"{name}.txt"), osc_on=1, kick_on=1)
            time, square = measure.read_columns(self.folder / f"{name}.txt")
            late = time >= KICK_END + SETTLE
            self.frequencies[code] = 1.0 / measure.period(time[late], square[late], self.vdd / 2, CYCLES)
        return self.frequencies[code]

    def count(self, code):
        return measure.edge_count(self.oscillator(code), WINDOW)

    def run(self):
        code = measure.sar_search(self.count, self.target)

        self.simulate("ac", code, AC)
        frequency, magnitude = measure.read_columns(self.folder / "ac.txt")
        centre, _, q = measure.ac_peak(frequency, magnitude)

        stop = 6e-6 + 4 / centre
        self.simulate("tone", code, TONE.format(stop=f"{stop:.4g}"), amplitude=5e-6, frequency=centre)
        time, output, _, supply = measure.read_columns(self.folder / "tone.txt", 4)
        distortion = measure.thd(time, output, centre, cycles=4)
        last = time >= time[-1] - 4 / centre
        supply_ma = 1e3 * float(supply[last].mean())

        ratio = self.oscillator(code) / centre
        print(f"code = {code}")
        print(f"f0_mhz = {centre / 1e6:.5g}")
        print(f"q = {q:.4g}")
        print(f"thd_pct = {distortion:.4g}")
        print(f"idd_ma = {supply_ma:.4g}")
        print(f"osc_ratio = {ratio:.4g}")
        print(f"simulations = {self.runs}")


def target_count():
    text = (ROOT / "bench" / "common.inc").read_text()
    found = re.search(r"(?m)^\.param cal_target=(\d+)\s*$", text)
    if not found:
        raise measure.MeasureError("bench/common.inc sets no cal_target")
    return int(found[1])


if __name__ == "__main__":
    Trim().run()
