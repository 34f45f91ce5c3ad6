import sys, numpy as np
for c in sys.argv[1:]:
    print("==",c)
    names=['r_copy1_nb','r_zn_na','r_zp2_nb','r_na_vkick','r_copy1_park','r_zn_park','r_zp2_park']
    v=None; cols=[]
    for n in names:
        a=np.loadtxt(f'modesw_{n}_{c}.txt',skiprows=1); v=a[:,0]; cols.append(a[:,1])
    print("V     "+" ".join(f"{n[2:]:>11s}" for n in names))
    for k in range(0,len(v),2):
        print(f"{v[k]:.2f}  "+" ".join(f"{col[k]:11.0f}" for col in cols))
