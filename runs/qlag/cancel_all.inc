.param cp_a_n=-3.1770e-13 cp_a_p=-3.1772e-13 cp_b_n=-3.6680e-13 cp_b_p=-3.6679e-13 cp_ibn=0.0000e+00 cp_ibp=0.0000e+00 cp_pb_n=0.0000e+00 cp_pb_p=0.0000e+00 cp_rn3_n=-5.4934e-13 cp_rn3_p=0.0000e+00 cp_rp4_n=-4.9031e-13 cp_rp4_p=0.0000e+00 cp_s3i_n=-7.9636e-14 cp_s3i_p=-7.9622e-14 cp_s4i_n=-4.0226e-14 cp_s4i_p=-4.0229e-14 cp_sn4_n=-5.7967e-13 cp_sn4_p=-5.7967e-13 cp_sp3_n=-4.9606e-13 cp_sp3_p=-4.9597e-13 cp_sr3_n=-7.6354e-14 cp_sr3_p=0.0000e+00 cp_sr3i_n=-4.0269e-14 cp_sr3i_p=-4.0265e-14 cp_sr4_n=-3.9744e-14 cp_sr4_p=0.0000e+00 cp_sr4i_n=-7.9665e-14 cp_sr4i_p=-7.9677e-14 cp_vcn=0.0000e+00 cp_vcp=0.0000e+00 cp_zn_ns=-7.9980e-14 cp_zn_ps=-1.5544e-13 cp_zp1_ns=0.0000e+00 cp_zp1_ps=0.0000e+00 cp_xn=0.0000e+00
