import sys
import numpy

from yan import analyse

folder = sys.argv[1]
frequency, w, a, b, ybb, yba, yab, yaa = analyse(folder)
c1 = numpy.median(((-b["i(vdrive_b)"] - b["i(vsense_p)"]).imag / w)[frequency > 1e5])
c2 = numpy.median(((-a["i(vdrive_a)"] - a["i(vsense_y)"] + a["i(vsense_zn)"]).imag / w)[frequency > 1e5])
ip_b = b["i(vsense_p)"]
g = ip_b[0].real


def at(x, f):
    lf = numpy.log(frequency)
    return numpy.interp(numpy.log(f), lf, x.real) + 1j * numpy.interp(numpy.log(f), lf, x.imag)


for f in (2e6, float(sys.argv[2]) if len(sys.argv) > 2 else 2.2225e6):
    s = 2j * numpy.pi * f
    # integrator na: voltage at na per volt at nb, with c2 and the na self-admittance
    t_a = at(-yab, f) / at(yaa, f)
    t_a_ideal = -g / (s * c2)
    # nb stage: voltage at nb per volt at na
    t_b = at(-yba, f) / at(ybb, f)
    t_b_ideal = g / (s * c1 + g + 1e-6)
    loop = t_a * t_b
    ideal = t_a_ideal * t_b_ideal
    print(f"{f/1e6:.3f} MHz: na integrator phase {numpy.degrees(numpy.angle(t_a)):+.2f} deg (ideal {numpy.degrees(numpy.angle(t_a_ideal)):+.2f}), "
          f"nb stage {numpy.degrees(numpy.angle(t_b)):+.2f} (ideal {numpy.degrees(numpy.angle(t_b_ideal)):+.2f}), "
          f"loop excess {numpy.degrees(numpy.angle(loop / ideal)):+.2f} deg = {numpy.angle(loop/ideal):+.4f} rad, |loop/ideal| {abs(loop/ideal):.4f}")
    # na self-admittance as capacitance and conductance
    y22 = at(yaa, f) - s * c2
    print(f"   na self-admittance: g {y22.real*1e6:+.2f} uS ({y22.real/g*100:+.2f} % of 1/Rp), c {y22.imag/(2*numpy.pi*f)*1e12:+.3f} pF")
    # current into c2 per volt at nb, against -90 deg of the ideal integrator
    i_c2 = at(-yab, f)
    print(f"   current into na per volt at nb: phase {numpy.degrees(numpy.angle(i_c2)):+.2f} deg against 180, |.| {abs(i_c2)/g:.4f} of 1/Rp")
