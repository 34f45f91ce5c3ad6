.param wbn=12 lbn=2 wbp=40 lbp=2 wf1=10 wf2=28 lf=1 wo3=10 wo4=48
.param wsn=5 lsn=1 wsp=28 lsp=1 wis=12
.param wcn=5 lcn=0.5 wcp=14 lcp=0.5 wcbn=1.25 wcbp=7
