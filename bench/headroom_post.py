import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

# devices meant to run in triode: mode switches (xs), the comparator (xq), dac steering and logic,
# and the lower device of each cascode bias stack
TRIODE = re.compile(r"^x\.(xs|xq)\.|\.xst\d|\.xs[npt](\d+|l)[ab]$|\.xsr[\dt]|\.xmn|\.xmp|xcbnb|xcbpb|xczb")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = measure.device_table(folder / "devices.txt")
    rows, below = [], 0
    for name in sorted(devices):
        short = re.sub(r"\.m[^.]*$", "", re.sub(r"^m\.", "", name))
        if not short.startswith("x."):
            continue
        values = devices[name]
        margin = abs(values["vds"]) - abs(values["vdsat"])
        triode = bool(TRIODE.search(short))
        current = abs(values["id"]) * 1e6
        flag = "triode by design" if triode else ("below vdsat" if margin < 0 and current > 0.1 else "")
        below += flag == "below vdsat"
        rows.append(f"| {short[2:]} | {current:.2f} | {abs(values['vds']):.3f} | {abs(values['vdsat']):.3f} | {margin:.3f} | {flag} |")
    table = ["| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |", "|---|---|---|---|---|---|", *rows]
    (folder / "headroom.md").write_text("\n".join(table) + "\n")
    print(f"below_vdsat = {below}")


if __name__ == "__main__":
    main()
