import sys
import numpy

from yan import analyse


def poles(folder, low=0.8e6, high=5e6, degree=4):
    frequency, w, a, b, ybb, yba, yab, yaa = analyse(folder)
    det = ybb * yaa - yba * yab
    keep = (frequency >= low) & (frequency <= high)
    scale = 2 * numpy.pi * 2e6
    s = 1j * w[keep] / scale
    matrix = numpy.vander(s, degree + 1)
    coefficients, *_ = numpy.linalg.lstsq(matrix, det[keep], rcond=None)
    roots = numpy.roots(coefficients) * scale
    fitted = matrix @ coefficients
    error = numpy.max(numpy.abs(fitted - det[keep])) / numpy.max(numpy.abs(det[keep]))
    found = [r for r in roots if r.imag > 2 * numpy.pi * low and r.imag < 2 * numpy.pi * high]
    return found, error


if __name__ == "__main__":
    for folder in sys.argv[1:]:
        found, error = poles(folder)
        for root in found:
            q = abs(root) / (-2 * root.real)
            print(f"{folder}: pole {abs(root)/2/numpy.pi/1e6:.4f} MHz, q {q:+.3f} (1/2q {1/(2*q):+.4f}), fit error {error:.1e}")
