import sys, numpy as np
vdd={'tt':1.8,'ss_cold':1.71,'ss_hot':1.71,'ff_cold':1.89}
for c in sys.argv[1:]:
    for tag in ('63','0','fix'):
        a=np.loadtxt(f'dac_compl{tag}_{c}.txt'); v=a[:,0]; i=a[:,1]
        i0=np.interp(0.9,v,i)
        ok=np.abs(i/i0-1)<0.01
        # contiguous range around 0.9
        k=np.argmin(abs(v-0.9)); lo=k
        while lo>0 and ok[lo-1]: lo-=1
        hi=k
        while hi<len(v)-1 and ok[hi+1]: hi+=1
        print(f"{c} code {tag}: I(0.9V)={i0*1e6:.3f} uA, within 1%: {v[lo]:.2f} .. {v[hi]:.2f} V (vdd-0.5 = {vdd[c]-0.5:.2f}); I(0.4)/I(0.9)={np.interp(0.4,v,i)/i0:.4f} I(vdd-0.5)/I(0.9)={np.interp(vdd[c]-0.5,v,i)/i0:.4f}")
