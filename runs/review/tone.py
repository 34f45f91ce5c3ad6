"""Rerun the trim bench's tone at its calibrated code with some cells swapped.

tone.py TRIM_RUN_FOLDER TAG [IP_FILE ...] runs the tone deck of one trim run in
scratch/tone_TAG_CORNER, with the subcircuits of each IP_FILE in place of the
run's own, and prints thd_pct and idd_ma as the trim bench does.
"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def blocks(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text):
        found[match[1].lower()] = match[0]
    return found


def main():
    run = pathlib.Path(sys.argv[1]).resolve()
    tag = sys.argv[2]
    corner = run.name
    folder = pathlib.Path(__file__).resolve().parent / "scratch" / f"tone_{tag}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (run / "cells.spice").read_text()
    for path in sys.argv[3:]:
        for name, block in blocks((ROOT / path).read_text()).items():
            old = blocks(cells).get(name)
            if old is None:
                raise SystemExit(f"{name} is not in {run}/cells.spice")
            cells = cells.replace(old, block.rstrip("\n") + "\n")
    (folder / "cells.spice").write_text(cells)
    deck = (run / "tone.sp").read_text().replace(str(run / "cells.spice"), str(folder / "cells.spice"))
    # probes on the comparator input and the two conveyer lines that its copy shares
    probes = "v(xdut.ncmp) v(xdut.xc.xconv.rp4_n) v(xdut.xc.xconv.rn3_n)"
    deck = deck.replace("save i(vsense_bp) i(vdd)", f"save i(vsense_bp) i(vdd) {probes}")
    deck = deck.replace("wrdata tone.txt i(vsense_bp) supply", f"wrdata tone.txt i(vsense_bp) supply\nwrdata probes.txt {probes}")
    (folder / "tone.sp").write_text(deck)
    (folder / ".spiceinit").write_text(INIT)
    with open(folder / "tone.log", "w") as log:
        subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    frequency = float(re.search(r"tone_frequency=(\S+)", deck)[1])
    time, output, _, supply = measure.read_columns(folder / "tone.txt", 4)
    distortion = measure.thd(time, output, frequency, cycles=4)
    last = time >= time[-1] - 4 / frequency
    columns = measure.read_columns(folder / "probes.txt", 6)
    late = columns[0] >= columns[0][-1] - 4 / frequency
    swings = []
    for name, values in zip(("ncmp", "rp4_n", "rn3_n"), columns[1::2]):
        swings.append(f"{name} {values[late].min():.3f} to {values[late].max():.3f} V")
    print(f"{tag} {corner}: thd_pct = {distortion:.4g}, idd_ma = {1e3 * float(supply[last].mean()):.4g}; " + ", ".join(swings))


if __name__ == "__main__":
    main()
