import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import measure  # noqa: E402

START = 8e-6
TONES = ((1.5e6, 6), (2.0e6, 8), (2.5e6, 10))
USAGE = """usage: fixed_code.py decks RUN_SP CODE FOLDER STEP...
       fixed_code.py figures WRDATA..."""


def decks(run_deck, code, folder, steps):
    text = pathlib.Path(run_deck).read_text()
    head, rest = text.split("aadc_logic", 1)
    tail = rest.split(".model dac_logic", 1)[1].split("\n", 1)[1]

    # filter mode at a fixed code, no logic and no clock
    fixed = "".join(f"vfix{bit} code{bit}_b 0 {'{vdd}' if code >> bit & 1 else 0}\n" for bit in range(6))
    fixed += "vfix_osc osc_b 0 0\nvfix_kick kick_b 0 0\nvfix_done done_b 0 0\n"
    head = re.sub(r"(?m)^bclk .*$", "vclk_fix clk_in 0 0", head)
    body, control = (head + fixed + tail).split(".control\n", 1)
    after = control.split(".endc\n", 1)[1]

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for step in steps:
        run = (f".option trtol=1\n.control\nset num_threads=1\nsave i(vsense_in) i(vsense_bp)\n"
               f"tran 1n 12u 0 {step}\nrusage tranpoints traniter\n"
               f"wrdata ref_{step}.txt i(vsense_in) i(vsense_bp)\n.endc\n")
        (folder / f"ref_{step}.sp").write_text(body + run + after)


def figures(path):
    time, source, _, output = measure.read_columns(path, 4)
    ratios = [measure.phasor(time, output, frequency, START, cycles) / measure.phasor(time, source, frequency, START, cycles)
              for frequency, cycles in TONES]
    return measure.three_tone_centre([(frequency, ratio) for (frequency, _), ratio in zip(TONES, ratios)])


def main():
    if len(sys.argv) >= 6 and sys.argv[1] == "decks":
        decks(sys.argv[2], int(sys.argv[3]), sys.argv[4], sys.argv[5:])
    elif len(sys.argv) >= 3 and sys.argv[1] == "figures":
        for path in sys.argv[2:]:
            centre, q = figures(path)
            print(f"{path}: f0_mhz = {centre / 1e6:.5f}, q_three_tone = {q:.4f}")
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    main()
