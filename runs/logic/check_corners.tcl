define_corners slow fast
read_liberty -corner slow $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db results/sky130hd/wescaf_cal/base/6_final.odb
read_sdc results/sky130hd/wescaf_cal/base/6_1_fill.sdc
read_spef -corner slow results/sky130hd/wescaf_cal/base/6_final.spef
read_spef -corner fast results/sky130hd/wescaf_cal/base/6_final.spef
foreach c {slow fast} {
  puts "corner $c"
  report_checks -path_delay max -corner $c -digits 3 -format end
  report_checks -path_delay min -corner $c -digits 3 -format end
}
puts "all"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min -corner fast -digits 3
exit
