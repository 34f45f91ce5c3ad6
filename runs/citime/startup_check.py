"""Apply bench/startup_post.py to the waveform of a deck_variant.py run at tt."""

import os
import pathlib
import subprocess
import sys

post = pathlib.Path(__file__).resolve().parents[2] / "bench" / "startup_post.py"
for name in sys.argv[1:]:
    folder = pathlib.Path(f"post_{name}")
    folder.mkdir(exist_ok=True)
    if pathlib.Path(f"{name}.txt").exists():
        os.replace(f"{name}.txt", folder / "startup.txt")
    result = subprocess.run(["python3", str(post)], env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8"), capture_output=True, text=True)
    kick = [line.strip() for line in open(f"{name}.log") if line.startswith("kick_mv")]
    print(name, result.stdout.strip(), *kick)
