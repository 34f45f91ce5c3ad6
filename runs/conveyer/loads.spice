* next-stage lvt nmos mirror input, 20 uA from its own supply
.subckt load o
ib 0 o 20u
xd o o 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends load
