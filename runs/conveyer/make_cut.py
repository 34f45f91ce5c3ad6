#!/usr/bin/env python3
"""Copy ip/vmid.spice with one follower loop cut at its shunt gate (scratch only)."""
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
name = sys.argv[1]
text = (root / "ip/vmid.spice").read_text()
device, node = ("xvshunt vmid fvmid vdd", "fvmid") if name == "vmid" else ("xpshunt park fpark vdd", "fpark")
assert device in text
text = text.replace(device, device.replace(node, "brk"))
text = text.replace(".ends vmid\n", f"lbrk {node} brk 1g\ncbrk brk inj 1\nvinj inj vss dc 0 ac 1\n.ends vmid\n")
out = root / "build/runs"
out.mkdir(parents=True, exist_ok=True)
(out / f"vmid_cut_{name}.spice").write_text(text)
