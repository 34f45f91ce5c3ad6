# Writes park.sp beside the run.sp of a startup run: the deck cut to 0.45 us, with the park
# line and the currents of the park follower's devices measured at 0.4 us, in the kick.
# Run it with plain ngspice in that folder, SPICE_USERINIT_DIR set to the run's spice folder.
import pathlib
import sys

DEVICES = {
    "isink": "xpsink.msky130_fd_pr__nfet_01v8_lvt",
    "ishunt": "xpshunt.msky130_fd_pr__pfet_01v8_lvt",
    "ipin": "xpin.msky130_fd_pr__nfet_01v8_lvt",
}


def main(folder):
    deck = (pathlib.Path(folder) / "run.sp").read_text()
    head, rest = deck.split(".control\n", 1)
    _, tail = rest.split(".endc\n", 1)
    vectors = {name: f"@m.xdut.xv.xpfol.{device}[id]" for name, device in DEVICES.items()}
    control = [
        "save v(xdut.park) v(xdut.vmid) " + " ".join(vectors.values()),
        "tran 2n 0.45u 0 8n",
        "meas tran park find v(xdut.park) at=0.4u",
        "meas tran vmid find v(xdut.vmid) at=0.4u",
        *(f"meas tran {name} find {vector} at=0.4u" for name, vector in vectors.items()),
    ]
    text = head + ".control\n" + "\n".join(control) + "\n.endc\n" + tail
    (pathlib.Path(folder) / "park.sp").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: park_currents.py STARTUP_RUN_FOLDER")
    main(sys.argv[1])
