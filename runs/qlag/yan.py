import sys
import numpy

sys.path.insert(0, "/work/main/bench")
import measure


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    frequency = data[:, 0]
    columns = {}
    for index in range(1, len(names), 2):
        columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
    return frequency, columns


def q_of(frequency, bp):
    centre, _, q = measure.ac_peak(frequency, numpy.abs(bp))
    return centre, q


def analyse(folder, show=True):
    frequency, b = load(f"{folder}/ydrive_b.txt")
    _, a = load(f"{folder}/ydrive_a.txt")
    w = 2 * numpy.pi * frequency
    # admittances leaving each node, columns b (nb driven) and a (na driven)
    ybb, yba = -b["i(vdrive_b)"], -a["i(vdrive_b)"]
    yab, yaa = -b["i(vdrive_a)"], -a["i(vdrive_a)"]
    return frequency, w, a, b, ybb, yba, yab, yaa


def closed(ybb, yba, yab, yaa, bp_b, bp_a):
    det = ybb * yaa - yba * yab
    vb = yaa / det
    va = -yab / det
    return bp_b * vb + bp_a * va


if __name__ == "__main__":
    folder = sys.argv[1]
    frequency, w, a, b, ybb, yba, yab, yaa = analyse(folder)
    bp = closed(ybb, yba, yab, yaa, b["i(vbp_sense)"], a["i(vbp_sense)"])
    centre, q = q_of(frequency, bp)
    print(f"closed loop from the admittances: q = {q:.4f} f0 = {centre/1e6:.4f} MHz")
    f0 = centre
    def at(x, f=f0):
        return numpy.interp(numpy.log(f), numpy.log(frequency), x.real) + 1j * numpy.interp(numpy.log(f), numpy.log(frequency), x.imag)
    ip_b, ip_a = b["i(vsense_p)"], a["i(vsense_p)"]
    in_b, in_a = b["i(vsense_n)"], a["i(vsense_n)"]
    zn_b, zn_a = b["i(vsense_zn)"], a["i(vsense_zn)"]
    bp_b, bp_a = b["i(vbp_sense)"], a["i(vbp_sense)"]
    ap = -zn_b / ip_b
    an = (zn_a + ap * ip_a) / in_a
    hf = -ip_a / ip_b
    hfn = in_a  # in per volt at y
    def show(name, x):
        lo, hi = at(x, frequency[0]), at(x)
        print(f"{name:28s} dc {lo.real:+.5g}  at f0 |x| {abs(hi):.5g} ({abs(hi)/abs(lo):.4f} of dc)  phase {numpy.degrees(numpy.angle(hi/lo)):+.2f} deg")
    show("1/Zp = Ip/Vnb", ip_b)
    show("follower y->xp, -Ipa/Ipb", hf)
    show("In/Vy", in_a)
    show("zn Ip gain a_p", ap)
    show("zn In gain a_n", an)
    show("zp1/Ip (nb drive)", bp_b / ip_b)
    show("Ybb total", ybb - 1j * w * 0)
    show("y gate current / Vy", a["i(vsense_y)"])
    show("vmid / Vy", a["v(vmid)"])
