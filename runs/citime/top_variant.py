"""Run a copy of the top bench's deck from a signoff run folder, cut short and edited, with ngspice's statistics."""

import os
import pathlib
import re
import subprocess
import sys

# usage: python3 top_variant.py NAME STOP 'old=>new;;old=>new', in a folder holding run.sp, cells.spice and .spiceinit
name, stop = sys.argv[1], sys.argv[2]
text = pathlib.Path("run.sp").read_text()
text = text.replace("tran 5n 248u 0 10n", f"tran 5n {stop} 0 10n")
text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
text = re.sub(r"(?m)^wrdata top.txt.*$", f"wrdata {name}.txt i(vsense_in) i(vsense_bp)\nrusage all", text)
for pair in sys.argv[3].split(";;") if len(sys.argv) > 3 and sys.argv[3] else []:
    old, new = pair.split("=>")
    if old not in text:
        sys.exit(f"not found: {old}")
    text = text.replace(old, new.replace("\\n", "\n"))
pathlib.Path(f"{name}.sp").write_text(text)
os.environ["SPICE_USERINIT_DIR"] = os.getcwd()
with open(f"{name}.log", "w") as log:
    subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
