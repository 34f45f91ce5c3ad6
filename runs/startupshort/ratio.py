import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="amplitude ratio at na, last window against an earlier one")
    parser.add_argument("--end", type=float, required=True, help="end of the last window (us)")
    parser.add_argument("--window", type=float, required=True, help="window length (us)")
    parser.add_argument("--spacing", type=float, required=True, help="start of the earlier window to start of the last (us)")
    parser.add_argument("waveforms", nargs="+", help="startup.txt of a startup run")
    arguments = parser.parse_args()
    end = arguments.end * 1e-6
    window = arguments.window * 1e-6
    spacing = arguments.spacing * 1e-6
    for path in arguments.waveforms:
        time, _, _, na = measure.read_columns(pathlib.Path(path), 4)
        early = measure.amplitude(time, na, end - spacing - window, end - spacing)
        final = measure.amplitude(time, na, end - window, end)
        print(f"{pathlib.Path(path).parent.name} {1e3 * early:.3f} {1e3 * final:.3f} {final / early:.4f}")


if __name__ == "__main__":
    main()
