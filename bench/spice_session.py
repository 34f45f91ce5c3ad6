import re
import subprocess

import measure

FAILURE = re.compile(r"(?im)(^|-> )\s*error|singular matrix|timestep too small|simulation\(s\) aborted")


class Session:
    """ngspice in pipe mode, so that the kit's models are read once for many analyses."""

    def __init__(self, folder, name, deck):
        self.folder = folder
        self.name = name
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.marks = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run([])

    def run(self, commands):
        self.marks += 1
        mark = f"@@{self.name}_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise measure.MeasureError(f"ngspice ended early, see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.rstrip().endswith(mark) and "echo" not in line:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise measure.MeasureError(f"ngspice ended early, see {self.log.name}")
        self.log.flush()
        text = "".join(lines)
        if FAILURE.search(text):
            raise measure.MeasureError(f"ngspice failed in {self.name}, see {self.log.name}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        status = self.process.wait()
        self.log.close()
        if status != 0:
            raise measure.MeasureError(f"ngspice exited with {status} in {self.name}")
