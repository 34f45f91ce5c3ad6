import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_session import Session  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLOCK = 8e6
WINDOW = 256 / CLOCK
KICK_END = 0.5e-6
SETTLE = 3.0e-6
CYCLES = 8

# The run pauses once it holds 8 whole periods after the settling time, and
# never goes past 12 us of them, which covers 8 periods at about 0.7 MHz.
LONGEST = KICK_END + SETTLE + 12.0e-6

# range 1, reciprocal counting
LOW_SETTLE = 96 / CLOCK
LOW_SKIP = 2
LOW_CYCLES = 4
LOW_SCALE = 10

# A range 1 run holds 7 periods after its settling time at 0.08 MHz: the wait
# for a first edge, 2 skipped and 4 counted.
LOW_LONGEST = KICK_END + LOW_SETTLE + (LOW_SKIP + LOW_CYCLES + 1) / 0.08e6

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
vlow_in low_in 0 {vdd*range}
xlow low_in low vlogic 0 driver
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

xdut iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd 0 wescaf_analog

* next stages
vsense_bp bp bp_load 0
xbp bp_load vload 0 nextstage
vsense_lp lp lp_load 0
xlp lp_load vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xsquare osc_sq sq_out vlogic 0 driver
"""

class Trim:
    def __init__(self):
        self.range = signoff_range()
        self.tone_low = tone_low()
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.frequencies = {}
        self.sessions = {}
        if self.range:
            self.target = target_count("cal_target_low")
            self.offset = offset_units() + offset_units("LOW_EXTRA_UNITS")
            self.settle, self.skip, self.cycles = LOW_SETTLE, LOW_SKIP, LOW_CYCLES
            self.longest = LOW_LONGEST
            self.scale = LOW_SCALE
        else:
            self.target = target_count()
            self.offset = offset_units()
            self.settle, self.skip, self.cycles = SETTLE, 0, CYCLES
            self.longest = LONGEST
            self.scale = 1
        self.largest_step = 4e-9 * self.scale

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
                f".param range={self.range}\n"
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
            start = KICK_END + self.settle
            periods = self.skip + self.cycles
            pause = start + (periods + 1) / (3e6 / self.scale)
            session.run(["destroy all", "delete all", "save v(osc_sq)", f"stop when time > {pause:.4g}",
                         f"tran {2 * self.scale}n {self.longest:.4g} 0 {self.largest_step:.4g}",
                         f"wrdata {name}.txt v(osc_sq)"])
            while True:
                time, square = measure.read_columns(self.folder / f"{name}.txt")
                edges = measure.crossings(time, square, self.vdd / 2)
                if edges[edges >= start].size >= periods + 1:
                    break
                if time[-1] >= self.longest * (1 - 1e-6):
                    raise measure.MeasureError(f"{name}: fewer than {periods} periods after {start:g} s")
                pause = self.next_pause(edges, start, time[-1], periods, self.scale)
                session.run(["delete all", f"stop when time > {pause:.4g}", "resume", f"wrdata {name}.txt v(osc_sq)"])
            self.frequencies[code] = 1.0 / measure.period_after(
                time, square, self.vdd / 2, start, self.cycles, self.skip)
        return self.frequencies[code]

    @staticmethod
    def next_pause(edges, start, now, cycles, scale=1):
        """Just past the edge that completes the periods, predicted from those seen so far."""
        seen = edges[edges >= KICK_END + 0.5e-6 * scale]
        if seen.size < 3:
            return now + 1e-6 * scale
        period = (seen[-1] - seen[0]) / (seen.size - 1)
        after = seen[seen >= start]
        last = after[0] + cycles * period if after.size else start + (cycles + 1) * period
        return max(last + 0.25 * period, now + 0.1e-6 * scale)

    def count(self, code):
        if self.range:
            return measure.reciprocal_count(self.oscillator(code), CLOCK, LOW_CYCLES)
        return measure.edge_count(self.oscillator(code), WINDOW)

    def unrounded_count(self, code):
        if self.range:
            return LOW_CYCLES * CLOCK / self.oscillator(code)
        return 2.0 * self.oscillator(code) * WINDOW

    def filter_response(self, code):
        session = self.session("filter")
        self.set_code(session, code)
        name = f"ac_code{code}"
        sweep = "0.03meg 1.2meg" if self.range else "0.3meg 12meg"
        session.run(["destroy all", "save i(vsense_bp)", f"ac dec 200 {sweep}",
                     "let magnitude = mag(i(vsense_bp))", f"wrdata {name}.txt magnitude"])
        frequency, magnitude = measure.read_columns(self.folder / f"{name}.txt")
        return measure.ac_peak(frequency, magnitude)

    def lp_offset(self, code):
        # with no input the low-pass output carries the dc that reaches nb, the
        # copier's offset and the core's own, at the filter's dc gain of 1
        session = self.session("filter")
        self.set_code(session, code)
        text = session.run(["destroy all", "save i(vsense_lp)", "op", "print i(vsense_lp)"])
        found = re.search(r"i\(vsense_lp\)\s*=\s*(\S+)", text)
        if not found:
            raise measure.MeasureError("no dc current at lp")
        return float(found[1])

    def tone(self, code, frequency):
        session = self.session("filter")
        self.set_code(session, code)
        # range 1 scales the 5 uA tone by the dac current at mid-code, 0.76 against 10.7 uA
        peak = "0.35u" if self.range else "5u"
        stop = 3e-6 * self.scale + 4 / frequency
        session.run(["destroy all", f"alter @isig[sin] = [ 0 {peak} {frequency:.6g} ]", "save i(vsense_bp) i(vdd)",
                     f"tran {self.scale}n {stop:.4g} 0 {4 * self.scale}n", "let supply = -i(vdd)",
                     "wrdata tone.txt i(vsense_bp) supply", "alter @isig[sin] = [ 0 0 1e6 ]"])
        time, output, _, supply = measure.read_columns(self.folder / "tone.txt", 4)
        distortion = measure.thd(time, output, frequency, cycles=4)
        last = time >= time[-1] - 4 / frequency
        return distortion, 1e3 * float(supply[last].mean())

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}

    def run(self):
        code = measure.bracket_search(self.count, self.target, self.unrounded_count, self.offset,
                                      rising=not self.range)
        centre, _, q = self.filter_response(code)
        offset = self.lp_offset(code)
        toned = not self.range or self.tone_low
        if toned:
            distortion, supply_ma = self.tone(code, centre)
        ratio = self.oscillator(code) / centre
        self.close()
        print(f"code = {code}")
        print(f"f0_mhz = {centre / 1e6:.5g}")
        print(f"q = {q:.4g}")
        if toned:
            print(f"thd_pct = {distortion:.4g}")
            print(f"idd_ma = {supply_ma:.4g}")
        print(f"osc_ratio = {ratio:.4g}")
        print(f"lp_dc_ua = {1e6 * offset:.4g}")
        print(f"oscillator_runs = {len(self.frequencies)}")
        if self.range:
            print(f"count = {self.count(code)}")


def signoff_range(text=None):
    if text is None:
        text = os.environ.get("SIGNOFF_RANGE", "0")
    return measure.range_value(text)


def tone_low(text=None):
    # ci runs no tone in range 1, a record run sets WESCAF_TONE_LOW=1
    if text is None:
        text = os.environ.get("WESCAF_TONE_LOW", "")
    if text not in ("", "0", "1"):
        raise measure.MeasureError(f"WESCAF_TONE_LOW is {text}, not 0 or 1")
    return text == "1"


def offset_units(name="OFFSET_UNITS"):
    text = (ROOT / "ip" / "dac_gen.py").read_text()
    found = re.search(rf"(?m)^{name} = (\d+)\s*$", text)
    if not found:
        raise measure.MeasureError(f"ip/dac_gen.py sets no {name}")
    return int(found[1])


def target_count(name="cal_target"):
    text = (ROOT / "bench" / "common.inc").read_text()
    found = re.search(rf"(?m)^\.param {name}=(\d+)\s*$", text)
    if not found:
        raise measure.MeasureError(f"bench/common.inc sets no {name}")
    return int(found[1])


if __name__ == "__main__":
    bench = Trim()
    try:
        bench.run()
    finally:
        bench.close()
