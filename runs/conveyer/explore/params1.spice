.param wbn=6 lbn=2 wbp=20 lbp=2 wf1=10 wf2=28 lf=1 wo3=10 wo4=28
.param wsn=5 lsn=1 wsp=16 lsp=1 wis=6
