import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

# tones at 1.5, 2 and 2.5 MHz share a 2 us period, so the window holds whole cycles of each
START = 244e-6
TONES = ((1.5e6, 6), (2.0e6, 8), (2.5e6, 10))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, source, _, output = measure.read_columns(folder / "top.txt", 4)
    ratios = [measure.phasor(time, output, frequency, START, cycles) / measure.phasor(time, source, frequency, START, cycles)
              for frequency, cycles in TONES]
    centre, q = measure.three_tone_centre([(frequency, ratio) for (frequency, _), ratio in zip(TONES, ratios)])
    print(f"f0_mhz = {centre / 1e6:.5g}")
    print(f"q_three_tone = {q:.4g}")


if __name__ == "__main__":
    main()
