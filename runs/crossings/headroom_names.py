import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ["xs_cold", "xf_hot_low", "xs_rc_low", "xf_rc_high", "xt_hot_rc_low", "xsf_cold", "xsf_hot_rc_low"]
TRIODE = ("xcbpb", "xcbnb", "xczb")


def devices(path, prefix=""):
    found = {}
    for line in path.read_text().splitlines():
        if not line or line[0] not in "xX":
            continue
        fields = line.split("$")[0].split()
        nets = [net.removeprefix(prefix) for net in fields[1:5]]
        size = tuple(field for field in fields[6:] if field.startswith(("w=", "l=")))
        found[fields[0].lower()] = (nets, size)
    return found


def main(runs):
    schematic = {}
    for name, (nets, size) in devices(ROOT / "ip" / "cdccc.spice").items():
        schematic.setdefault((*nets, *size), []).append(name)
    extracted = devices(ROOT / "build" / "extracted" / "core_merged.spice", "xconv_")

    # the extraction numbers its devices, so each is matched by terminals and size
    def schematic_name(number):
        nets, size = extracted[number]
        swapped = [nets[2], nets[1], nets[0], nets[3]]
        names = schematic.get((*nets, *size)) or schematic.get((*swapped, *size))
        if not names:
            raise SystemExit(f"{number}: no schematic device with its terminals and size")
        return ",".join(names)

    lines = ["Written by headroom_names.py from the headroom runs of `make crossings`.", ""]
    for corner in CORNERS:
        lines += [f"## {corner}", "", "| Device | Id (uA) | Vds (V) | Vdsat (V) | Margin (V) | Note |", "|---|---|---|---|---|---|"]
        table = pathlib.Path(runs) / "spec" / "headroom" / corner / "headroom.md"
        for row in table.read_text().splitlines():
            if "below vdsat" not in row:
                continue
            cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
            number = re.fullmatch(r"xc\.(x\d+)", cells[0])
            if number:
                name = schematic_name(number[1])
                cells[0] = f"xc.xconv.{name} ({cells[0]})"
                if name in TRIODE:
                    cells[5] = "triode by design, counted under its extracted name"
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    (pathlib.Path(__file__).parent / "headroom_below_vdsat.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "crossings" / "headroom")
