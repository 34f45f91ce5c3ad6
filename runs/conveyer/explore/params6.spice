.param wbn=16 lbn=2 wbp=40 lbp=2 wf1=10 wf2=28 lf=1 wo3=11 wo4=80
.param wsn=5 lsn=1 wsp=42 lsp=0.75 wis=12
.param wcn=5 lcn=0.5 wcp=14 lcp=0.5 wcbn=1.25 wcbp=7
