# One AC point of the filter in filter mode on the schematic core, for the H5 scans.
# It takes the run.sp and cells.spice of a headroom run (signoff sim ... headroom --corner
# xsf_cold --samples 0 --out build/h5/headroom), puts the schematic core with the given
# conveyer netlist in place of the extracted one, sets corner, supply and code, and prints
# the op voltages of the x window and the band-pass centre and Q (bench/measure.py ac_peak).
# ngspice runs with signoff's start-up file, found in the spice folder above the run folder.
#   python3 runs/h5/ac_point.py HEADROOM_RUN_FOLDER CDCCC PROCESS RC TEMP VDD CODE OUT_FOLDER [XTOP_L]
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

NODES = ["x.vmid", "x.xc.xconv.a_p", "x.xc.xconv.sp3_p"]


def main(run, cdccc, process, rc, temp, vdd, code, out, xtop_l=None):
    run, out = pathlib.Path(run).resolve(), pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = (run / "cells.spice").read_text()
    cells = re.sub(r"^\.subckt core .*?^\.ends.*?$", "", cells, flags=re.S | re.M)
    if xtop_l:
        cells, count = re.subn(r"^(xtop top top .* w=9) l=\S+ ", rf"\1 l={xtop_l} ", cells, flags=re.M)
        if count != 1:
            sys.exit("no xtop line in the cells")
    (out / "cells.spice").write_text(cells)
    deck = (run / "run.sp").read_text()
    params = "nom" if rc == "typical" else rc
    swaps = [
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{params}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{params}.spice"),
        (r"corners/\w+\.spice", f"corners/{process}.spice"),
        (r"corners/\w+/specialized", f"corners/{process}/specialized"),
        (r"rescap/res_\w+__cap_\w+?(__lin)?\.spice", lambda m: f"rescap/res_{rc}__cap_{rc}{m[1] or ''}.spice"),
        (r"^\.temp \S+", f".temp {temp}"),
        (r"^\.param vdd=\S+", f".param vdd={vdd}"),
        (r"^\.param code=63", f".param code={code}"),
        (r"^isignal 0 iin dc 0$", "isignal 0 iin dc 0 ac 1"),
        (r"^\.include cells\.spice", f".include {out / 'cells.spice'}\n.include {ROOT / 'ip' / 'core.spice'}\n.include {pathlib.Path(cdccc).resolve()}"),
    ]
    for pattern, replacement in swaps:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count == 0:
            sys.exit(f"the headroom deck has no line for {pattern}")
    control = ["op", "print " + " ".join(f"v({node})" for node in NODES),
               "ac dec 200 0.5meg 8meg", "wrdata ac.txt mag(i(vbp_sense))"]
    deck = re.sub(r"^\.control\n.*?^\.endc", ".control\n" + "\n".join(control) + "\n.endc", deck, flags=re.S | re.M)
    (out / "ac.sp").write_text(deck)
    spice = next((parent / "spice" for parent in run.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    if spice is None:
        sys.exit(f"no spice/.spiceinit above {run}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    log = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=out, capture_output=True, text=True, env=env).stdout
    volts = {}
    for node in NODES:
        found = re.search(rf"^v\({re.escape(node)}\) = (\S+)", log, flags=re.M)
        if not found:
            sys.exit(f"no op voltage of {node}; see {out}")
        volts[node] = float(found[1])
    frequency, magnitude = measure.read_columns(out / "ac.txt")
    centre, _, quality = measure.ac_peak(frequency, magnitude)
    window_top = volts["x.xc.xconv.sp3_p"] - volts["x.vmid"]
    print(f"{out.name}: a_p {volts['x.xc.xconv.a_p']:.3f} V, x3 vds {window_top:.3f} V, vmid {volts['x.vmid']:.4f} V, "
          f"f0 {centre / 1e6:.4f} MHz, Q {quality:.3f}")


if __name__ == "__main__":
    if len(sys.argv) not in (9, 10):
        sys.exit(__doc__ or "usage: ac_point.py HEADROOM_RUN CDCCC PROCESS RC TEMP VDD CODE OUT [XTOP_L]")
    main(*sys.argv[1:])
