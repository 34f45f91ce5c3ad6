import subprocess, sys, re, os

HEADER = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'review', 'header.py')


# usage: sz.py type(n|p|nl|pl) W L I_uA corner [vds]
def run(dev, W, L, I, corner, vds=None):
    pmos = dev.startswith('p')
    name = {'n':'nfet_01v8','p':'pfet_01v8','nl':'nfet_01v8_lvt','pl':'pfet_01v8_lvt'}[dev]
    ad = W*0.29; pd = 2*W+0.58
    if pmos:
        body = f"vs s 0 {{vdd}}\nib g 0 {I}u\nx1 g g s s sky130_fd_pr__{name} w={W} l={L} ad={ad} as={ad} pd={pd} ps={pd}\n"
    else:
        body = f"vs s 0 0\nvv vv 0 {{vdd}}\nib vv g {I}u\nx1 g g s s sky130_fd_pr__{name} w={W} l={L} ad={ad} as={ad} pd={pd} ps={pd}\n"
    inst = f"m.x1.msky130_fd_pr__{name}"
    header = subprocess.run([sys.executable, HEADER, corner], capture_output=True, text=True, check=True).stdout
    deck = f"""sz
{header}{body}
.control
op
print v(g) v(s) @{inst}[gm] @{inst}[id] @{inst}[vdsat] @{inst}[vth] @{inst}[gds] @{inst}[cgg]
.endc
.end
"""
    open('/tmp/sz_%d.sp'%os.getpid(),'w').write(deck)
    out = subprocess.run(['ngspice','-b','/tmp/sz_%d.sp'%os.getpid()],capture_output=True,text=True,cwd='/work/main/runs/support').stdout
    vals = {}
    for m in re.finditer(r'^(\S+) = (\S+)', out, re.M):
        vals[m.group(1)] = float(m.group(2))
    g = vals['v(g)']; s = vals['v(s)']
    gm = [v for k,v in vals.items() if k.endswith('[gm]')][0]
    idd = abs([v for k,v in vals.items() if k.endswith('[id]')][0])
    vdsat = [v for k,v in vals.items() if k.endswith('[vdsat]')][0]
    vth = [v for k,v in vals.items() if k.endswith('[vth]')][0]
    gds = [v for k,v in vals.items() if k.endswith('[gds]')][0]
    cgg = [v for k,v in vals.items() if k.endswith('[cgg]')][0]
    return abs(g-s), gm/idd, vdsat, vth, gds, cgg, gm
if __name__=='__main__':
    dev,W,L,I,corner = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]), sys.argv[5]
    vgs, gmid, vdsat, vth, gds, cgg, gm = run(dev,W,L,I,corner)
    print(f"{dev} W={W} L={L} I={I}u {corner}: vgs={vgs:.3f} gm/id={gmid:.1f} vdsat={vdsat:.3f} vth={vth:.3f} gm={gm*1e6:.2f}u ro={1/gds/1e6:.1f}M cgg={cgg*1e15:.1f}f")
