import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SWITCH = 0.5e-6

# damped ring test on the amplitude at na
# Each window spans more than a period of the slowest oscillator (0.95 MHz at
# ss_hot, code 0). The first starts 6 us after the switch-over edge, because the
# kicked swing at fs_hot, code 0 settles onto its limit cycle with a time
# constant near 1 us. A fall of more than DECAY between windows whose starts lie
# 2.5 us apart catches every steady decay of 0.63 percent per us or faster, at
# any phase.
WINDOW = 1.5e-6
SPACING = 2.5e-6
DECAY = 0.013


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    # range 1 runs ten times slower, so every time of the rule scales with it
    scale = 1 + 9 * measure.range_value(os.environ.get("SIGNOFF_RANGE", "0"))
    end = SWITCH + 10e-6 * scale
    window = WINDOW * scale
    spacing = SPACING * scale
    time, square, _, na = measure.read_columns(folder / "startup.txt", 4)
    edges = measure.crossings(time, square, vdd / 2)
    late = edges[edges > end - 5e-6 * scale]
    if late.size < 4:
        print("toggle_us = 1000")
        return
    nominal = float(numpy.median(numpy.diff(late)))
    toggle = measure.toggle_time(edges, SWITCH, end, nominal, never=None)
    early = measure.amplitude(time, na, end - spacing - window, end - spacing)
    final = measure.amplitude(time, na, end - window, end)
    if toggle is None or final < (1 - DECAY) * early:
        print("toggle_us = 1000")
    else:
        print(f"toggle_us = {toggle * 1e6:.4g}")


if __name__ == "__main__":
    main()
