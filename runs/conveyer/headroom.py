#!/usr/bin/env python3
"""Turn an ngspice 'show m : id vgs vds vdsat vth' dump into a headroom table."""
import re
import sys

def parse(path):
    devices = {}
    names = []
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        key = parts[0]
        if key == "device":
            names = parts[1:]
            for n in names:
                devices.setdefault(n, {})
        elif key in ("id", "vgs", "vds", "vdsat", "vth") and names:
            for n, v in zip(names, parts[1:]):
                devices[n][key] = float(v)
    return devices

def main():
    devices = parse(sys.argv[1])
    only = sys.argv[2] if len(sys.argv) > 2 else ""
    print(f"{'device':28s} {'id_uA':>8s} {'|vds|':>7s} {'vdsat':>7s} {'margin':>7s} {'|vgs|':>7s}")
    worst = None
    for name in sorted(devices):
        d = devices[name]
        if only and only not in name:
            continue
        short = re.sub(r"\.msk?y?1?3?0?[^.]*$", "", name.replace("m.", "", 1))
        vds, vdsat = abs(d["vds"]), abs(d["vdsat"])
        margin = vds - vdsat
        triode = short.split(".")[-1] in ("xcbnb", "xcbpb")
        flag = "  (triode by design)" if triode else ("" if margin > 0 else "  <-- below vdsat")
        print(f"{short:28s} {abs(d['id'])*1e6:8.2f} {vds:7.3f} {vdsat:7.3f} {margin:7.3f} {abs(d['vgs']):7.3f}{flag}")
        if not triode and abs(d["id"]) > 1e-7 and (worst is None or margin < worst[1]):
            worst = (short, margin)
    if worst:
        print(f"worst margin outside the triode bias devices {worst[1]:.3f} V at {worst[0]}")

main()
