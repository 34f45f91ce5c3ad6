import itertools
import sys
import numpy

from yan import analyse, closed, q_of


def flat(x):
    return numpy.abs(x) * numpy.sign(x[0].real)


def build(w, a, b, c1, c2, remove=()):
    ip_b, ip_a = b["i(vsense_p)"], a["i(vsense_p)"]
    in_b, in_a = b["i(vsense_n)"], a["i(vsense_n)"]
    zn_b, zn_a = b["i(vsense_zn)"], a["i(vsense_zn)"]
    ap = -zn_b / ip_b
    hf = -ip_a / ip_b
    an = (zn_a + ap * ip_a) / in_a
    yn = in_a
    rest_b = -b["i(vdrive_b)"] - ip_b - 1j * w * c1
    rest_a = -a["i(vdrive_a)"] - (a["i(vsense_y)"] - zn_a) - 1j * w * c2
    factors = {"zp": ip_b, "hf": hf, "ap": ap, "an": an, "yn": yn}
    for name in remove:
        factors[name] = flat(factors[name])
    ip_b, hf, ap, an, yn = (factors[k] for k in ("zp", "hf", "ap", "an", "yn"))
    ip_a = -hf * ip_b
    zn_b = -ap * ip_b
    zn_a = an * yn - ap * ip_a
    ybb = 1j * w * c1 + rest_b + ip_b
    yba = ip_a
    yab = -zn_b
    yaa = 1j * w * c2 + rest_a + a["i(vsense_y)"] - zn_a
    return ybb, yba, yab, yaa


if __name__ == "__main__":
    folder = sys.argv[1]
    frequency, w, a, b, *_ = analyse(folder)
    # mim capacitance from the admittance with the conveyer removed
    c1 = numpy.median(((-b["i(vdrive_b)"] - b["i(vsense_p)"]).imag / w)[frequency > 1e5])
    c2 = numpy.median(((-a["i(vdrive_a)"] - a["i(vsense_y)"] + a["i(vsense_zn)"]).imag / w)[frequency > 1e5])
    print(f"c1 = {c1*1e12:.3f} pF, c2 = {c2*1e12:.3f} pF")
    bp_b, bp_a = b["i(vbp_sense)"], a["i(vbp_sense)"]
    names = ["zp", "hf", "ap", "an", "yn"]
    for count in range(0, 3):
        for remove in itertools.combinations(names, count):
            ys = build(w, a, b, c1, c2, remove)
            centre, q = q_of(frequency, closed(*ys, bp_b, bp_a))
            print(f"phase removed from {','.join(remove) or 'none':10s} q = {q:.4f} f0 = {centre/1e6:.4f}")
    ys = build(w, a, b, c1, c2, names)
    centre, q = q_of(frequency, closed(*ys, flat(bp_b), flat(bp_a)))
    print(f"all removed (and zp1)      q = {q:.4f} f0 = {centre/1e6:.4f}")
