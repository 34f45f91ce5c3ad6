import sys

moved, out = int(sys.argv[1]), sys.argv[2]
text = []
count = 0
for line in open("core_extracted.spice"):
    parts = line.split()
    if "cap_mim" in line and parts[1] == "nb" and count < moved:
        line = line.replace(" nb ", " na ", 1)
        count += 1
    text.append(line)
open(out, "w").write("".join(text))
