# THD of bp at f0 against supply, for the H5 record. It takes the filter.sp that a trim run
# left in its folder (signoff sim runs/crossings/wescaf_crossings.toml trim --corner xsf_cold
# --samples 0, extracted core), holds the given code, sets the supply, finds the band-pass
# centre by AC and runs the trim bench's tone there (5 uA, 3 us to settle, the last 4 cycles),
# and prints f0, Q, THD over harmonics 2 to 5 and HD2 alone (bench/measure.py thd). ngspice
# runs with signoff's start-up file, found in the spice folder above the run folder. With
# --core CDCCC the extracted core of the run's cells gives way to the schematic core
# (ip/core.spice) with that conveyer netlist, and the files are named after it.
#   python3 runs/h5/thd_tone.py [--core CDCCC] TRIM_RUN_FOLDER CODE VDD [VDD ...]
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402


def point(folder, deck, code, vdd, env, tag):
    name = f"tone{tag}_code{code}_vdd{vdd}"
    supplies = [f"alter {source} dc = {vdd}" for source in ("vdd", "vload", "vlogic")]
    bits = [f"alter vc{bit} dc = {float(vdd) * ((code >> bit) & 1):g}" for bit in range(6)]
    ac = ["save i(vsense_bp)", "ac dec 200 0.3meg 12meg", f"wrdata {name}_ac.txt mag(i(vsense_bp))"]
    control = ["set num_threads=1", *supplies, *bits, *ac]
    (folder / f"{name}_ac.sp").write_text(re.sub(r"^\.control\n.*?^\.endc", ".control\n" + "\n".join(control) + "\n.endc",
                                                 deck, flags=re.S | re.M))
    subprocess.run(["ngspice", "-b", f"{name}_ac.sp"], cwd=folder, capture_output=True, check=True, env=env)
    frequency, magnitude = measure.read_columns(folder / f"{name}_ac.txt")
    centre, _, quality = measure.ac_peak(frequency, magnitude)
    stop = 3e-6 + 4 / centre
    tone = ["destroy all", f"alter @isig[sin] = [ 0 5u {centre:.6g} ]", "save i(vsense_bp)",
            f"tran 1n {stop:.4g} 0 4n", f"wrdata {name}.txt i(vsense_bp)"]
    control = ["set num_threads=1", *supplies, *bits, *tone]
    (folder / f"{name}.sp").write_text(re.sub(r"^\.control\n.*?^\.endc", ".control\n" + "\n".join(control) + "\n.endc",
                                              deck, flags=re.S | re.M))
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, check=True, env=env)
    time, output = measure.read_columns(folder / f"{name}.txt")
    total = measure.thd(time, output, centre, cycles=4)
    second = measure.thd(time, output, centre, cycles=4, harmonics=2)
    print(f"{folder.name}{tag} code {code}, {vdd} V: f0 {centre / 1e6:.4f} MHz, Q {quality:.3f}, THD {total:.3f} %, HD2 {second:.3f} %")


def swap_core(folder, deck, cdccc):
    """The deck with the schematic core and the given conveyer netlist in place of the extracted core."""
    tag = "_" + cdccc.stem
    cells = (folder / "cells.spice").read_text()
    cells, count = re.subn(r"^\.subckt core .*?^\.ends.*?$", "", cells, flags=re.S | re.M)
    if count != 1:
        sys.exit(f"no core subcircuit in {folder / 'cells.spice'}")
    (folder / f"cells{tag}.spice").write_text(cells + f"\n.include {ROOT / 'ip' / 'core.spice'}\n.include {cdccc}\n")
    deck, count = re.subn(r"^\.include (\S+)/cells\.spice$", rf".include \1/cells{tag}.spice", deck, flags=re.M)
    if count != 1:
        sys.exit(f"no include of cells.spice in {folder / 'filter.sp'}")
    return deck, tag


def main(folder, code, *supplies, cdccc=None):
    folder = pathlib.Path(folder).resolve()
    deck = (folder / "filter.sp").read_text()
    if not re.search(r"^\.control\n.*?^\.endc", deck, flags=re.S | re.M):
        sys.exit(f"{folder / 'filter.sp'} has no control block")
    tag = ""
    if cdccc:
        deck, tag = swap_core(folder, deck, pathlib.Path(cdccc).resolve())
    spice = next((parent / "spice" for parent in folder.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    if spice is None:
        sys.exit(f"no spice/.spiceinit above {folder}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    for vdd in supplies:
        point(folder, deck, int(code), vdd, env, tag)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    core = None
    if arguments[:1] == ["--core"]:
        if len(arguments) < 2:
            sys.exit("usage: thd_tone.py [--core CDCCC] TRIM_RUN_FOLDER CODE VDD [VDD ...]")
        core, arguments = arguments[1], arguments[2:]
    if len(arguments) < 3:
        sys.exit("usage: thd_tone.py [--core CDCCC] TRIM_RUN_FOLDER CODE VDD [VDD ...]")
    main(*arguments, cdccc=core)
