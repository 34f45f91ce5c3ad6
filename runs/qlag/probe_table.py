import sys
import numpy

sys.path.insert(0, "/work/main/bench")
import measure

folder = sys.argv[1]
delta = float(sys.argv[2]) if len(sys.argv) > 2 else 50e-15


def q_of(name):
    frequency, magnitude = measure.read_columns(f"{folder}/ac_{name}.txt")
    centre, _, q = measure.ac_peak(frequency, magnitude)
    return q, centre


q0, f0 = q_of("none")
print(f"reference q = {q0:.4f} f0 = {f0/1e6:.4f} MHz")
rows = []
for node in open("probe_nodes.txt").read().split():
    qp, fp = q_of(f"{node}_plus")
    qm, fm = q_of(f"{node}_minus")
    rows.append((node, (qp - qm) / (2 * delta) * 1e-12, (fp - fm) / (2 * delta) * 1e-12 / f0))
for node, dq, df in sorted(rows, key=lambda row: -abs(row[1])):
    print(f"{node:8s} dq/dc {dq:+.4f} per pF   df0/f0 {df*100:+.3f} % per pF")

caps = {}
if len(sys.argv) > 3:
    for line in open(sys.argv[3]):
        node, cap = line.split()
        caps[node] = float(cap)
    print("\nshare of q from each node's own capacitance (linear)")
    total = 0.0
    for node, dq, df in sorted(rows, key=lambda row: -abs(row[1] * caps.get(row[0], 0))):
        share = dq * caps.get(node, 0) * 1e12
        total += share
        print(f"{node:8s} c {caps.get(node,0)*1e15:7.1f} fF  dq {share:+.4f}  df0 {df*caps.get(node,0)*1e12*100:+.2f} %")
    print(f"sum {total:+.4f}")
