"""Join the fingers that Magic extracts as separate devices back into one device with nf."""

import re
import sys

SIZES = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet_" not in line:
            kept.append(line)
            continue
        if len(fields) != 12:
            raise NetlistError(f"unexpected transistor line: {line.strip()}")
        drain, gate, source, bulk, model = fields[1:6]
        values = {}
        for field in fields[6:]:
            match = re.fullmatch(r"(\w+)=([0-9.eE+-]+)", field)
            if not match:
                raise NetlistError(f"unparsed parameter {field!r} in: {line.strip()}")
            values[match.group(1)] = float(match.group(2))
        if set(values) != set(SIZES) | {"w", "l"}:
            raise NetlistError(f"unexpected parameters in: {line.strip()}")
        key = (tuple(sorted((drain, source))), gate, bulk, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "count": 0,
                           **{size: 0.0 for size in SIZES}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        if drain == group["drain"]:
            swap = {size: size for size in SIZES}
        else:
            swap = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
        for size in SIZES:
            group[swap[size]] += values[size]

    devices = []
    for key in order:
        (_, gate, bulk, model, width, length), group = key, groups[key]
        count = group["count"]
        devices.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model}"
            f" w={width * count:.6g} l={length:.6g} nf={count}"
            + "".join(f" {size}={group[size]:.6g}" for size in SIZES) + "\n")
    end = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends line")
    return kept[:end] + devices + kept[end:]


def main(source, target):
    with open(source) as netlist:
        lines = merge(netlist.readlines())
    with open(target, "w") as netlist:
        netlist.writelines(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
