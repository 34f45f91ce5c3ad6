import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, magnitude = measure.read_columns(folder / "core_ac.txt")
    centre, _, q = measure.ac_peak(frequency, magnitude)
    print(f"q = {q:.4g}")
    print(f"f0_mhz = {centre / 1e6:.5g}")


if __name__ == "__main__":
    main()
