# Design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Run records are kept under `runs/`.

## DAC steering switches reversed the current above 1.2 V

The DAC output current fell and then reversed for output voltages above about 1.2 V. The wells of the PMOS steering switches were tied to the bit node, which forward-biased the off side's junction. The wells now go to vdd. Shown by the DAC compliance runs in `runs/support/` (dac_compl at all four corners).

## DAC reference 4 percent off at the outer corners

A reference mirror made of one 64-finger device was 4 percent off the unit cells at ss_cold and ff_cold, because the kit scales its corner threshold shift with the total width of a device. The reference is now built of repeated unit devices like the cells it feeds. Shown by `runs/support/dac_codes_*` at ss_cold and ff_cold.

## Comparator loop with an NMOS gate capacitor had 11 degrees of margin

The regulated cascode's compensation was an 8 by 8 um NMOS gate capacitor, which acted as only about 5 fF in AC analysis because its channel was not inverted at its bias, leaving 11 degrees of phase margin. It was replaced by a 0.5 pF MIM capacitor, which gives 84 to 87 degrees. Shown by the loop runs in `runs/support/`.

## Logic testbench cases with an oscillator edge on the window edge

The first logic testbench run gave 9 failures. The model oscillator's start delay and a round frequency put an edge exactly on the clock edge that opens the window, so the expected count was undecided. The start delays of the cases were moved off the clock grid. The check itself was kept, so a case that cannot tell its count still fails. Shown by `bench/logic.sh` (first run in `runs/logic/README.md`).
