import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_session import Session  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
WINDOW = 256 / 8e6
KICK_END = 0.5e-6
SETTLE = 3.0e-6
CYCLES = 8

# The run pauses once it holds 8 whole periods after the settling time, and
# never goes past 12 us of them, which covers 8 periods at about 0.7 MHz.
LONGEST = KICK_END + SETTLE + 12.0e-6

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
vkick_in kick_in 0 pwl(0 {vdd*kick_on} 0.5u {vdd*kick_on} 0.501u 0)
vosc_in osc_in 0 pwl(0 0 0.5u 0 0.501u {vdd*osc_on})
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

class Trim:
    def __init__(self):
        check_range()
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.target = target_count()
        self.frequencies = {}
        self.sessions = {}
        self.cycles = CYCLES
        self.largest_step = 4e-9

    def session(self, mode):
        """One ngspice session for oscillator mode and one for filter mode."""
        if mode not in self.sessions:
            oscillating = int(mode == "oscillator")
            deck = (
                f"wescaf trim, {mode} mode\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT / 'ip' / 'wescaf_analog.spice'}\n"
                f".include {ROOT / 'bench' / 'common.inc'}\n"
                f".option klu\n"
                f".param osc_on={oscillating} kick_on={oscillating}\n"
                f".param tone_amplitude=0 tone_frequency=1e6\n"
                f"{FIXTURE}\n.control\nset num_threads=1\n.endc\n.end\n")
            self.sessions[mode] = Session(self.folder, mode, deck)
        return self.sessions[mode]

    def set_code(self, session, code):
        session.run([f"alter vc{bit} dc = {self.vdd * ((code >> bit) & 1):g}" for bit in range(6)])

    def oscillator(self, code):
        if code not in self.frequencies:
            session = self.session("oscillator")
            self.set_code(session, code)
            name = f"oscillator_code{code}"
            start = KICK_END + SETTLE
            pause = start + (self.cycles + 1) / 3e6
            session.run(["destroy all", "delete all", "save v(osc_sq)", f"stop when time > {pause:.4g}",
                         f"tran 2n {LONGEST:.4g} 0 {self.largest_step:.4g}", f"wrdata {name}.txt v(osc_sq)"])
            while True:
                time, square = measure.read_columns(self.folder / f"{name}.txt")
                edges = measure.crossings(time, square, self.vdd / 2)
                if edges[edges >= start].size >= self.cycles + 1:
                    break
                if time[-1] >= LONGEST * (1 - 1e-6):
                    raise measure.MeasureError(f"{name}: fewer than {self.cycles} periods after {start:g} s")
                pause = self.next_pause(edges, start, time[-1], self.cycles)
                session.run(["delete all", f"stop when time > {pause:.4g}", "resume", f"wrdata {name}.txt v(osc_sq)"])
            self.frequencies[code] = 1.0 / measure.period_after(time, square, self.vdd / 2, start, self.cycles)
        return self.frequencies[code]

    @staticmethod
    def next_pause(edges, start, now, cycles):
        """Just past the edge that completes the periods, predicted from those seen so far."""
        seen = edges[edges >= KICK_END + 0.5e-6]
        if seen.size < 3:
            return now + 1e-6
        period = (seen[-1] - seen[0]) / (seen.size - 1)
        after = seen[seen >= start]
        last = after[0] + cycles * period if after.size else start + (cycles + 1) * period
        return max(last + 0.25 * period, now + 0.1e-6)

    def count(self, code):
        return measure.edge_count(self.oscillator(code), WINDOW)

    def unrounded_count(self, code):
        return 2.0 * self.oscillator(code) * WINDOW

    def filter_response(self, code):
        session = self.session("filter")
        self.set_code(session, code)
        name = f"ac_code{code}"
        session.run(["destroy all", "save i(vsense_bp)", "ac dec 200 0.3meg 12meg",
                     "let magnitude = mag(i(vsense_bp))", f"wrdata {name}.txt magnitude"])
        frequency, magnitude = measure.read_columns(self.folder / f"{name}.txt")
        return measure.ac_peak(frequency, magnitude)

    def tone(self, code, frequency):
        session = self.session("filter")
        self.set_code(session, code)
        stop = 3e-6 + 4 / frequency
        session.run(["destroy all", f"alter @isig[sin] = [ 0 5u {frequency:.6g} ]", "save i(vsense_bp) i(vdd)",
                     f"tran 1n {stop:.4g} 0 4n", "let supply = -i(vdd)", "wrdata tone.txt i(vsense_bp) supply",
                     "alter @isig[sin] = [ 0 0 1e6 ]"])
        time, output, _, supply = measure.read_columns(self.folder / "tone.txt", 4)
        distortion = measure.thd(time, output, frequency, cycles=4)
        last = time >= time[-1] - 4 / frequency
        return distortion, 1e3 * float(supply[last].mean())

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}

    def run(self):
        code = measure.bracket_search(self.count, self.target, self.unrounded_count, offset_units())
        centre, _, q = self.filter_response(code)
        distortion, supply_ma = self.tone(code, centre)
        ratio = self.oscillator(code) / centre
        self.close()
        print(f"code = {code}")
        print(f"f0_mhz = {centre / 1e6:.5g}")
        print(f"q = {q:.4g}")
        print(f"thd_pct = {distortion:.4g}")
        print(f"idd_ma = {supply_ma:.4g}")
        print(f"osc_ratio = {ratio:.4g}")
        print(f"oscillator_runs = {len(self.frequencies)}")


def check_range():
    # The 200 kHz range has no circuit yet, so a run at range 1 fails instead
    # of measuring range 0.
    text = os.environ.get("SIGNOFF_RANGE", "0")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_RANGE is not a number: {text}") from None
    if value != 0:
        raise measure.MeasureError("the 200 kHz range is not built")


def offset_units():
    text = (ROOT / "ip" / "dac_gen.py").read_text()
    found = re.search(r"(?m)^OFFSET_UNITS = (\d+)\s*$", text)
    if not found:
        raise measure.MeasureError("ip/dac_gen.py sets no OFFSET_UNITS")
    return int(found[1])


def target_count():
    text = (ROOT / "bench" / "common.inc").read_text()
    found = re.search(r"(?m)^\.param cal_target=(\d+)\s*$", text)
    if not found:
        raise measure.MeasureError("bench/common.inc sets no cal_target")
    return int(found[1])


if __name__ == "__main__":
    bench = Trim()
    try:
        bench.run()
    finally:
        bench.close()
