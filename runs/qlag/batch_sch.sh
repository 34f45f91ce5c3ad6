#!/bin/bash
cd /work/main/build/qlag
run() { python3 whole.py $1 $2 runs/$3 "${@:4}" > runs/$3.out 2>&1; }
run tt 28 whole_sch_tt core.spice cdccc.spice &
run tt 28 whole_sch1620_tt core_16_20.spice cdccc.spice; wait
run ss_cold 37 whole_sch_ss core.spice cdccc.spice &
run ss_cold 37 whole_sch1620_ss core_16_20.spice cdccc.spice; wait
run ff_cold 11 whole_sch_ff core.spice cdccc.spice &
run ff_cold 11 whole_sch1620_ff core_16_20.spice cdccc.spice; wait
run ss_hot 53 whole_ext_sh core_extracted.spice &
run ss_hot 53 whole_ext1620_sh core_extracted_16_20.spice; wait
