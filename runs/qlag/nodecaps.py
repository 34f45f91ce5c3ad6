import subprocess
import sys
import re
from collections import defaultdict

cells = sys.argv[1]
folder = sys.argv[2]
devices = []
for line in open(cells):
    if not line.startswith("x") or "fet_01v8" not in line:
        continue
    parts = line.split()
    devices.append((parts[0], parts[1:5], parts[5]))
keys = [a + b for a in "gdsb" for b in "gdsb"] + ["capbd", "capbs", "gm", "id", "gds"]
lines = []
for name, _, model in devices:
    for key in keys:
        key = key if key.startswith(("cap", "gm", "id", "gds")) else "c" + key
        lines.append(f"print @m.xconv.{name}.m{model}[{key}]")
deck = open(f"{folder}/run.sp").read().split(".control")[0]
deck += ".control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"
open(f"{folder}/caps.sp", "w").write(deck)
result = subprocess.run(["ngspice", "-b", "caps.sp"], cwd=folder, capture_output=True, text=True,
                        env={**__import__("os").environ, "SPICE_USERINIT_DIR": "/work/main/build/qlag/init"})
values = {}
for match in re.finditer(r"@m\.xconv\.(\w+)\.m\w+\[(\w+)\]\s*=\s*(\S+)", result.stdout):
    values[(match.group(1), match.group(2))] = float(match.group(3))
node_cap = defaultdict(float)
for name, terminals, _ in devices:
    for i, ti in enumerate("gdsb"):
        for j, tj in enumerate("gdsb"):
            if terminals["dgsb".index(ti)] == terminals["dgsb".index(tj)]:
                node_cap[terminals["dgsb".index(ti)]] += values.get((name, "c" + ti + tj), 0.0)
    d, g, s, b = terminals
    node_cap[d] += values.get((name, "capbd"), 0.0)
    node_cap[s] += values.get((name, "capbs"), 0.0)
    if b != d:
        node_cap[b] += values.get((name, "capbd"), 0.0)
    if b != s:
        node_cap[b] += values.get((name, "capbs"), 0.0)
    if d == b:
        node_cap[d] -= values.get((name, "capbd"), 0.0)
    if s == b:
        node_cap[s] -= values.get((name, "capbs"), 0.0)
with open(f"{folder}/node_caps.txt", "w") as handle:
    for node, cap in sorted(node_cap.items()):
        handle.write(f"{node} {cap:.6e}\n")
with open(f"{folder}/device_op.txt", "w") as handle:
    for name, terminals, _ in devices:
        handle.write(f"{name} id={values.get((name,'id'),0):.4e} gm={values.get((name,'gm'),0):.4e} gds={values.get((name,'gds'),0):.4e} cgg={values.get((name,'cgg'),0):.4e}\n")
print(len(values), "values")
