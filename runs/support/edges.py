import sys, numpy as np
for fn in sys.argv[1:]:
    a=np.loadtxt(fn); t=a[:,0]; out=a[:,1]; vmax=out.max()
    m=t>2e-6; o=out[m]>vmax/2
    n=np.count_nonzero(np.diff(o.astype(int))!=0)
    print(f"{fn}: edges 2-6 us = {n} (expect 20), out min {out[m].min():.3f} max {out[m].max():.3f}")
