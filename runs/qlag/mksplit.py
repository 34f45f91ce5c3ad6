import sys

c1, c2 = int(sys.argv[1]), int(sys.argv[2])
out = sys.argv[3]
lines = [l for l in open("core.spice").read().splitlines()]
head = [l for l in lines if not l.startswith(("xc1_", "xc2_", ".ends", "* c1", "* c2")) and l.strip()]
unit = "sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7"
body = head + [""]
body += [f"xc1_{i} nb vss {unit}" for i in range(c1)]
body += [""] + [f"xc2_{i} na vss {unit}" for i in range(c2)]
body += [".ends core"]
open(out, "w").write("\n".join(body) + "\n")
