import sys, numpy as np
def load(fn):
    rows=[]
    for line in open(fn):
        p=line.split()
        if len(p)==4 and p[0].isdigit(): rows.append([float(x) for x in p[1:]])
    return np.array(rows)
for fn in sys.argv[1:]:
    a=load(fn); ibn,ibp,itap=a[:,0],a[:,1],a[:,2]
    assert len(ibn)==64
    for name,v in (('ibn',ibn),('ibp',ibp)):
        lsb=(v[63]-v[0])/63
        dnl=np.diff(v)/lsb-1
        inl=(v-v[0])/lsb-np.arange(64)
        off=v[0]/lsb
        print(f"{fn} {name}: code0 {v[0]*1e6:.3f} uA code32 {v[32]*1e6:.3f} code63 {v[63]*1e6:.3f} lsb {lsb*1e9:.2f} nA offset {off:.2f} lsb, dnl max {np.max(np.abs(dnl)):.4f} at {np.argmax(np.abs(dnl))}->{np.argmax(np.abs(dnl))+1}, inl max {np.max(np.abs(inl)):.4f}")
    print(f"  ibp/ibn max dev {np.max(np.abs(ibp/ibn-1))*100:.3f} %, tap ratio itap/ibn {np.min(itap/ibn):.4f}..{np.max(itap/ibn):.4f}")
    # relative step of f0 ~ k/2 ... report step in current
    print(f"  max relative step in ibn {np.max(np.diff(ibn)/ibn[:-1])*100:.3f} %")
