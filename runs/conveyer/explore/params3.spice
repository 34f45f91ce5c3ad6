.param wbn=12 lbn=2 wbp=40 lbp=2 wf1=10 wf2=28 lf=1 wo3=10 wo4=48
.param wsn=5 lsn=1 wsp=28 lsp=0.5 wis=12
