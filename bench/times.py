"""Wall time of each bench in the last sign-off run, from its run folders."""

import pathlib
import sys


def main(report):
    spec = pathlib.Path(report).parent / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec}: no run folders")
    print(f"{'bench':<14}{'runs':>6}{'sum s':>10}{'longest s':>12}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = []
        for start in bench.rglob("cells.spice"):
            ends = [path.stat().st_mtime for path in start.parent.iterdir() if path.is_file()]
            spans.append(max(ends) - start.stat().st_mtime)
        if spans:
            print(f"{bench.name:<14}{len(spans):>6}{sum(spans):>10.0f}{max(spans):>12.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wescaf/report.json")
