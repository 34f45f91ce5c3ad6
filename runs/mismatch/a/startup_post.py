import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3] / "bench"))
import measure  # noqa: E402

SWITCH = 2.0e-6
END = 27.0e-6

# an amplitude that falls by more than this share from the first to the second
# half of the last 10 us is a damped ring, not a limit cycle
DECAY = 0.03


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, square, _, na = measure.read_columns(folder / "startup.txt", 4)
    edges = measure.crossings(time, square, vdd / 2)
    late = edges[edges > END - 10e-6]
    if late.size < 4:
        print("toggle_us = 1000")
        return
    nominal = float(numpy.median(numpy.diff(late)))
    toggle = measure.toggle_time(edges, SWITCH, END, nominal, never=None)
    early = measure.amplitude(time, na, END - 10e-6, END - 5e-6)
    final = measure.amplitude(time, na, END - 5e-6, END)
    if toggle is None or final < (1 - DECAY) * early:
        print("toggle_us = 1000")
    else:
        print(f"toggle_us = {toggle * 1e6:.4g}")


if __name__ == "__main__":
    main()
