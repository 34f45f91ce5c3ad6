import argparse
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import measure  # noqa: E402

FREQUENCIES = numpy.linspace(0.8e6, 3.7e6, 59)
PHASES = numpy.linspace(0, 2 * math.pi, 72, endpoint=False)
PROBE = 6e3
SAMPLE = 4e-9


def spacings(frequency, end, window, spacing):
    """Shortest and longest effective spacing of the two windows over the phase of a decaying sine."""
    time = numpy.arange(0, end + 1e-12, SAMPLE)
    found = []
    for phase in PHASES:
        value = numpy.exp(-PROBE * time) * numpy.cos(2 * math.pi * frequency * time + phase)
        final = measure.amplitude(time, value, end - window, end)
        early = measure.amplitude(time, value, end - spacing - window, end - spacing)
        found.append(-math.log(final / early) / PROBE)
    return min(found), max(found)


def rates(end, window, spacing, threshold):
    """Smallest decay rate caught at every phase and at some phase, per frequency (1/s)."""
    depth = -math.log(1 - threshold)
    table = {}
    for frequency in FREQUENCIES:
        shortest, longest = spacings(frequency, end, window, spacing)
        table[frequency] = (depth / shortest, depth / longest)
    return table


def main():
    parser = argparse.ArgumentParser(description="steady decay rates that the startup decay rule catches")
    parser.add_argument("end", type=float, help="end of the last window (us)")
    parser.add_argument("window", type=float, help="window length (us)")
    parser.add_argument("spacing", type=float, help="start of the earlier window to start of the last (us)")
    parser.add_argument("threshold", type=float, help="largest allowed fall, as a share")
    parser.add_argument("--against", type=float, nargs=4, metavar=("END", "WINDOW", "SPACING", "THRESHOLD"),
                        help="print the largest threshold that catches at every phase what these windows catch")
    parser.add_argument("--sample", type=float, default=4, help="time between samples, the bench's largest step (ns)")
    arguments = parser.parse_args()
    global SAMPLE
    SAMPLE = arguments.sample * 1e-9
    end, window, spacing = (value * 1e-6 for value in (arguments.end, arguments.window, arguments.spacing))
    table = rates(end, window, spacing, arguments.threshold)
    every = max(table.items(), key=lambda item: item[1][0])
    some = min(table.items(), key=lambda item: item[1][1])
    print(f"nominal {-math.log(1 - arguments.threshold) / spacing * 1e-4:.3f} %/us")
    print(f"caught at every phase from {every[1][0] * 1e-4:.3f} %/us (worst at {every[0] * 1e-6:.2f} MHz)")
    print(f"caught at some phase from {some[1][1] * 1e-4:.3f} %/us (at {some[0] * 1e-6:.2f} MHz)")
    if arguments.against:
        reference = rates(*(value * 1e-6 for value in arguments.against[:3]), arguments.against[3])
        depth = min(reference[frequency][0] * spacings(frequency, end, window, spacing)[0] for frequency in FREQUENCIES)
        print(f"largest threshold no worse at every frequency {100 * (1 - math.exp(-depth)):.3f} %")


if __name__ == "__main__":
    main()
