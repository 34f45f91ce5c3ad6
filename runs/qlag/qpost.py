import pathlib
import sys

sys.path.insert(0, "/work/main/bench")
import measure

folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ".")
frequency, magnitude = measure.read_columns(folder / "core_ac.txt")
centre, _, q = measure.ac_peak(frequency, magnitude)
print(f"q = {q:.4g}  f0_mhz = {centre / 1e6:.5g}")
