import numpy as np, sys
d=np.loadtxt('cellnl.txt'); ix=d[:,0]; vx=d[:,1]
p=np.polyfit(ix/7e-6,vx,3); a3,a2,a1,a0=p
print("rx=%.0f hd2(7u)=%.2f%% hd3=%.2f%%"%(a1/7e-6,100*abs(a2/2/a1),100*abs(a3/4/a1)))
