#!/bin/bash
# two at a time
cd /work/main/build/qlag
run() { python3 whole.py $1 $2 runs/$3 $4 > runs/$3.out 2>&1; }
run tt 28 whole_ext_tt core_extracted.spice &
run tt 28 whole_ext1620_tt core_extracted_16_20.spice; wait
run ss_cold 37 whole_ext_ss core_extracted.spice &
run ss_cold 37 whole_ext1620_ss core_extracted_16_20.spice; wait
run ff_cold 11 whole_ext_ff core_extracted.spice &
run ff_cold 11 whole_ext1620_ff core_extracted_16_20.spice; wait
