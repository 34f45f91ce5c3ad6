import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    centres = []
    for code in range(64):
        frequency, magnitude = measure.read_columns(folder / f"ac_code{code}.txt")
        centres.append(measure.ac_peak(frequency, magnitude)[0])
    with open(folder / "f0_by_code.txt", "w") as table:
        table.writelines(f"{code} {centre:.6e}\n" for code, centre in enumerate(centres))
    print(f"step_max_pct = {measure.step_max_pct(centres):.4g}")
    print(f"f0_mid_mhz = {centres[32] / 1e6:.5g}")
    print(f"f0_code0_mhz = {centres[0] / 1e6:.5g}")
    print(f"f0_code63_mhz = {centres[63] / 1e6:.5g}")


if __name__ == "__main__":
    main()
