* wescaf analog top, wiring only
* short instance names keep device paths within the 21 characters of ngspice show
.subckt wescaf_analog iin bp lp hp br iref osc kick low code0 code1 code2 code3 code4 code5 osc_sq vdd vss

* bias
xd iref code0 code1 code2 code3 code4 code5 osc low ibp ibn bcopy bvmid bcmp vdd vss dac
xv vmid park vkick bvmid vdd vss vmid

* input copier
xk iin copy1 hp br vmid bcopy vdd vss copier

* conveyer with its capacitors
xc nb na vmid bp zp2 zn br hp lp ncmp ibp ibn vdd vss core

* mode switches
xs osc kick copy1 zp2 zn nb na park vkick vdd vss modesw

* squarer
xq ncmp osc low bcmp osc_sq vdd vss comparator

* estimated wire loads, 0.2 fF/um of metal 2 between blocks
cw_nb nb vss 60f
cw_na na vss 60f
cw_vmid vmid vss 80f
cw_park park vss 60f
cw_vkick vkick vss 40f
cw_copy1 copy1 vss 40f
cw_zp2 zp2 vss 40f
cw_zn zn vss 40f
cw_ncmp ncmp vss 40f
cw_ibp ibp vss 40f
cw_ibn ibn vss 40f
.ends wescaf_analog
