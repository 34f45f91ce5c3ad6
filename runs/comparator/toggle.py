import sys, pathlib, numpy
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "bench"))
import measure
for name in sys.argv[1:]:
    d = numpy.loadtxt(name)
    time, square, na = d[:, 0], d[:, 1], d[:, 3]
    vdd = square.max()
    edges = measure.crossings(time, square, vdd / 2)
    late = edges[edges > 17e-6]
    if late.size < 4:
        print(name, "toggle_us = 1000 (edges", edges.size, ")"); continue
    nominal = float(numpy.median(numpy.diff(late)))
    toggle = measure.toggle_time(edges, 2e-6, 27e-6, nominal, never=None)
    print(name, "toggle_us =", None if toggle is None else round(toggle * 1e6, 3), "f_MHz =", round(0.5e-6 / nominal, 3), "edges", edges.size)
