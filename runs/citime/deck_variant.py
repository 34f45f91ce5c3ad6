"""Run an edited copy of a trim, model or startup deck with ngspice's statistics; oscillator decks also print f and the count."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import measure  # noqa: E402

# usage: python3 deck_variant.py DECK NAME 'old=>new;;old=>new', in a folder holding the deck, its includes and .spiceinit
base, name = sys.argv[1], sys.argv[2]
text = pathlib.Path(base).read_text()
text = re.sub(r"(?m)^wrdata (\S+)\.txt", f"wrdata {name}.txt", text)
text = text.replace(".endc", "rusage all\n.endc")
for pair in sys.argv[3].split(";;") if len(sys.argv) > 3 and sys.argv[3] else []:
    old, new = pair.split("=>")
    if old not in text:
        sys.exit(f"not found: {old}")
    text = text.replace(old, new.replace("\\n", "\n"))
pathlib.Path(f"{name}.sp").write_text(text)
os.environ["SPICE_USERINIT_DIR"] = os.getcwd()
with open(f"{name}.log", "w") as log:
    subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
stats = dict(re.findall(r"(Transient analysis time|Transient timepoints|Transient iterations) = ([0-9.]+)", pathlib.Path(f"{name}.log").read_text()))
figures = ""
if "oscillator" in base:
    time, square = measure.read_columns(f"{name}.txt")
    late = time >= 10e-6
    frequency = 1 / measure.period(time[late], square[late], 0.9, 8)
    figures = f"f_mhz={frequency / 1e6:.6f} count={2 * frequency * 32e-6:.3f}"
print(name, stats, figures)
