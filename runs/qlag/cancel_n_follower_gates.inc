.param cp_a_n=-3.1770e-13 cp_a_p=0.0000e+00 cp_b_n=-3.6680e-13 cp_b_p=0.0000e+00 cp_ibn=0.0000e+00 cp_ibp=0.0000e+00 cp_pb_n=0.0000e+00 cp_pb_p=0.0000e+00 cp_rn3_n=0.0000e+00 cp_rn3_p=0.0000e+00 cp_rp4_n=0.0000e+00 cp_rp4_p=0.0000e+00 cp_s3i_n=0.0000e+00 cp_s3i_p=0.0000e+00 cp_s4i_n=0.0000e+00 cp_s4i_p=0.0000e+00 cp_sn4_n=0.0000e+00 cp_sn4_p=0.0000e+00 cp_sp3_n=0.0000e+00 cp_sp3_p=0.0000e+00 cp_sr3_n=0.0000e+00 cp_sr3_p=0.0000e+00 cp_sr3i_n=0.0000e+00 cp_sr3i_p=0.0000e+00 cp_sr4_n=0.0000e+00 cp_sr4_p=0.0000e+00 cp_sr4i_n=0.0000e+00 cp_sr4i_p=0.0000e+00 cp_vcn=0.0000e+00 cp_vcp=0.0000e+00 cp_zn_ns=0.0000e+00 cp_zn_ps=0.0000e+00 cp_zp1_ns=0.0000e+00 cp_zp1_ps=0.0000e+00 cp_xn=0.0000e+00
