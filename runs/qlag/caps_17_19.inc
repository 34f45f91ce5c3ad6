.subckt mimcaps nb na vss
xc1_0 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_1 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_2 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_3 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_4 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_5 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_6 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_7 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_8 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_9 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_10 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_11 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_12 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_13 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_14 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_15 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_16 nb vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_0 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_1 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_2 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_3 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_4 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_5 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_6 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_7 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_8 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_9 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_10 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_11 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_12 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_13 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_14 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_15 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_16 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_17 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_18 na vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends mimcaps
