#!/usr/bin/env python3
"""Copy ip/vmid.spice with one follower loop cut at its shunt gate (scratch only)."""
import sys
name = sys.argv[1]
text = open("/work/main/ip/vmid.spice").read()
device, node = ("xvshunt vmid fvmid vdd", "fvmid") if name == "vmid" else ("xpshunt park fpark vdd", "fpark")
assert device in text
text = text.replace(device, device.replace(node, "brk"))
text = text.replace(".ends vmid", f"lbrk {node} brk 1g\ncbrk brk inj 1\nvinj inj vss dc 0 ac 1\n.ends vmid")
open(f"vmid_cut_{name}.spice", "w").write(text)
