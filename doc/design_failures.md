# Design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Run records are kept under `runs/`.

## DAC steering switches reversed the current above 1.2 V

The DAC output current fell and then reversed for output voltages above about 1.2 V. The wells of the PMOS steering switches were tied to the bit node, which forward-biased the off side's junction. The wells now go to vdd. Shown by the DAC compliance runs in `runs/support/` (dac_compl at all four corners).

## DAC reference 4 percent off at the outer corners

A reference mirror made of one 64-finger device was 4 percent off the unit cells at ss_cold and ff_cold, because the kit scales its corner threshold shift with the total width of a device. The reference is now built of repeated unit devices like the cells it feeds. Shown by `runs/support/dac_codes.sp` at ss_cold and ff_cold (results in `runs/support/dac_codes_*.txt`).

## Comparator loop with an NMOS gate capacitor had 11 degrees of margin

The regulated cascode's compensation was an 8 by 8 um NMOS gate capacitor, which acted as only about 5 fF in AC analysis because its channel was not inverted at its bias, leaving 11 degrees of phase margin. It was replaced by a 0.5 pF MIM capacitor, which gives 84 to 87 degrees. Shown by the loop runs in `runs/support/`.

## Logic testbench cases with an oscillator edge on the window edge

The first logic testbench run gave 9 failures. The model oscillator's start delay and a round frequency put an edge exactly on the clock edge that opens the window, so the expected count was undecided. The start delays of the cases were moved off the clock grid. The check itself was kept, so a case that cannot tell its count still fails. Shown by `bench/logic.sh` (first run in `runs/logic/README.md`).

## Oscillator latched to a rail after the kick

After the 150 mV kick, na ran to a rail at ss_cold, ff_cold and at tt code 0 instead of oscillating. The one-sided class-A zp2 could sink up to 68 uA, which gave the loop a second stable state. zp2 now limits at plus and minus 0.3 IBn, and no latch was found in either mode afterwards. Shown by the oscillator decks in `runs/conveyer/` (osc.sp and latch.sp).

## Band-pass THD of 2.9 percent at tt

The output copies were 3 to 11 percent high over the signal swing, because the cascodes at L = 0.5 um left about 0.18 V across the mirror devices. The cascodes are now L = 1 um with 0.2 to 0.3 V on the mirrors, and the output pair and its followers were resized so that their curvatures cancel. THD at the calibrated code is now 0.2 to 1.2 percent over the four corners. Shown by `runs/conveyer/thd.sp` and the trim bench.

## Copier output device below Vdsat at ss_cold

The copier's x terminal sat about 80 mV above vmid at ss_cold, which left its output NMOS below Vdsat. The sense input was widened to three units. Shown by the copier decks in `runs/conveyer/`.

## vmid follower compensation with no effect at 2 MHz

A 10 pF capacitor at the follower output was sized with a slip of a factor of 1000 and did nothing at 2 MHz. The followers are now compensated by 0.15 pF at the shunt gate, and their gates are held by 5 pF. Shown by `runs/conveyer/fvf_loops.sp`.

## Park follower with 42 to 45 degrees of phase margin

With the three parked outputs and the kick current as its load, the park follower crossed unity near 70 MHz with 42 to 45 degrees of margin at tt, ss_cold and ff_cold. Its compensation capacitor was raised from 0.2 to 0.45 pF, which gives 56 to 60 degrees at every corner. Shown by the loops bench (`signoff sim signoff/wescaf.toml loops`).

## Oscillator running below the filter f0

The plan expected the oscillator to run 6 to 8 percent above the band-pass f0. The transistor oscillator runs 1.5 to 6 percent below it, because zp2 limits the injected current and so lowers its effective gain over the cycle. The first target count of 137 left f0 at 2.24 MHz at tt. The target count was set to 124 from the trim bench at tt, and f0 after calibration is now 2.03 to 2.09 MHz at the four corners. Shown by the trim and top benches.

## Comparator lost a running oscillator at ff_cold, code 63

At ff_cold and code 63 na oscillated with 12.6 mV of amplitude but osc_sq made a single edge after the enable. The regulated-cascode input stage stood at 5 uA, below the ncmp peak of about 8 uA, so its input device cut off on every half cycle and the slow regulating amplifier could not recover within half a period. The standing current is now 15 uA, and the decision compares the input current with its own low-pass copy (about 0.3 us), so a DC part or a mirror offset of ncmp no longer hides the oscillation. Shown by the startup bench and recorded in `runs/comparator/README.md`.

## Oscillator dies in two mismatch samples

In two of eight fixed-seed mismatch samples at tt the kicked ring decays and the oscillator never starts, at code 0 and at code 63. The class-A zp2 output is built from the difference of four class-AB copies of about 8 uA each against a standing current of 0.3 IBn (1.8 uA at code 0). A few percent of mismatch in those copies, on top of a systematic 0.44 uA offset, pushes zp2 to a limit (sample 7), and weak-inversion mirrors in its path copy at a gain near 0.75 (sample 6). Four recorded attempts in `runs/mismatch/README.md`:

1. Larger mirror units everywhere: neither sample restarts.
2. The zu cascode at the current density of the line cascodes (the systematic offset goes), and the four zp2 chain mirrors at w=2 l=6 in strong inversion: sample 7 restarts, sample 6 still decays slowly, and the larger pmos units raise Q to 1.247.
3. As 2 with only the nmos units enlarged: sample 6 decays faster. Its cause is wider than zp2: the random gain errors of the class-AB copies in zp2 and zn eat the 13.6 % growth margin of the 1.2 tap, which the plan's budget gave to Rn/Rp alone.
4. As 3, with zp2 at a gain of 1.1 on both its parts. That leaves the oscillation frequency where it is and raises the margin to about 25 %. All 16 start-up samples at tt toggle within 1.23 to 1.76 us, and the tap moved to the n cell still prints 1000 at code 0.

Fix: attempt 4 in `ip/cdccc.spice`. The oscillator now runs 12 to 13 percent below the band-pass f0 instead of 4 to 6, so the benches' target count moves to 112 (from 124).

## Calibrated f0 spread too wide under mismatch

With the oscillator starting in every sample, one of six fixed-seed mismatch samples at tt calibrated to 2.107 MHz (trim bench, schematic; the six gave 1.952 to 2.107). The oscillator-to-filter ratio spread by 2.5 percent (sigma) against the plan's 1.0 percent. The oscillator's frequency goes as the square root of 1 + k (a_n - a_p), where a_p and a_n are the gains of zu's class-AB copies of ixp and ixn, and the filter does not use those copies. The weak-inversion pmos units (w=42 l=0.75) err by about 5 percent each. Two recorded attempts in `runs/mismatch/README.md`:

5. The four zu copies of two units each, with the zu line at twice its current and xzl_n taking half of it. The six samples calibrate to 1.956 to 2.087 MHz (ratio sigma 0.018), but THD rises to 1.59 percent at tt and 2.81 percent at ff_cold. In filter mode the zu line is cut off on each negative peak: zu_ns falls from 0.3 to 0.12 V and the copies' drain swing couples back onto the conveyer's lines, and twice the copy area couples twice as much.
6. As 5, with a clamp (xzu_cl) that holds zu up when the line is cut off. THD is 0.52 percent at tt and 1.67 at ff_cold, the six samples calibrate to 1.977 to 2.036 MHz (ratio sigma 0.013), and all 16 start-up runs toggle within 1.20 to 1.72 us.

Fix: attempt 6 in `ip/cdccc.spice`. The ratio is now 0.89 to 0.91 over the corners, so the benches' target count moves to 115 (from 112).

## Kick shrank at high code because vmid left regulation

At code 63 the kick fell to 133 mV at tt and 94 mV at ff_cold. While y is held above rest the n cell drives 150 mV/Rn into vmid, up to 110 uA, and the vmid follower could sink only 40 uA, so vmid rose by 26 mV at ff_cold. The follower now sinks 150 uA, its shunt device is three times wider so it keeps its current density, and its compensation is 1 pF, because the wider shunt alone moved the loop's crossing from 119 to 166 MHz and left 37 degrees. With vmid held, the kick spans 120 to 179 mV over the corners, which is the spread of 10 uA in a res_high_po from its low corner cold to its high corner hot, so the resistor was made 2 percent longer to centre it. Shown by the startup and loops benches and the kick decks in `runs/review/README.md`.

## Holding ncmp in filter mode raised THD

With the comparator disabled, ncmp swings from rail to rail under signal. Two holds were tried in the comparator, a diode on its bias current and its input stage left on. Both hold ncmp within 107 and 11 mV, and both raise THD, from 0.51 to 0.64 percent at tt and from 1.45 to 1.60 percent at ff_cold, with the same harmonic spectrum. Decoupling the conveyer's cascode bias lines did not help either. The comparator is unchanged, and the attempts are recorded in `runs/review/README.md`.

## P-taps of the isolated p-wells written as n-taps

The first DRC run of the drawn core gave 752 errors of N-well overlap of N-tap (diff/tap.10), all at the taps that join x1 and x3 of each cell to their sources. The taps had been painted before the n-well ring of the deep n-well, and Magic turns p-substrate diffusion under a later n-well into n-substrate diffusion, which cutting the holes does not undo. The deep n-well and its ring are now drawn before the taps. Shown by `signoff run signoff/core.toml --only drc`.

## PMOS more than 15 um from an n-tap

The same run gave 157 errors of P-diff distance to N-tap (LU.3), because the only n-tap of the pmos row ran above its tallest device. An n-tap column now stands between every two PMOS of the row. Shown by `signoff run signoff/core.toml --only drc`.

## Extracted core slower to simulate

Magic's extraction writes every finger as a device of its own, so the conveyer grew from 98 to 210 transistors, and one start-up run at tt took 199 s against 117 s on the schematic. The fingers are joined again by `layout/merge_fingers.py`, and the joined netlist took 147 s against 119 s for the schematic in a run beside it. Its capacitors cost nothing measurable: leaving out the 787 under 1 fF (2 percent of the capacitance) did not change the time. Shown by `signoff sim` of the startup bench at tt, code 0.

## Calibrated f0 above 2.10 MHz on the extracted core

With the target count of 115, the trim bench on the extracted core calibrated to 2.133 MHz at tt, 2.152 at ss_cold, 2.104 at ss_hot (at code 63, the end of the range) and 2.177 at ff_cold. The oscillator-to-filter ratio fell from 0.89 to 0.90 on the schematic to 0.83 to 0.86, because the wiring of the zu, zl and zp2 chain adds lag to the oscillator's loop alone. The chain's lines are now stitched between the buses at their own drops, which raised the ratio to 0.86 to 0.87, and the target count is now 111. Shown by the trim bench on the extracted core at the four corners.

## THD tripled on the extracted core

On the extracted core the trim bench gave THD of 1.48 percent at tt and 2.18 percent at ss_cold (limit 2), against 0.54 and 1.30 on the schematic. In filter mode ncmp swings from rail to rail, because the comparator it drives is off, and its bus tracks ran beside mirror gate lines (4.2 fF to sp3_n, 12 fF to the lp output). The ncmp tracks now run between the vdd and vss tracks at the outer edge of each bus, which leaves under 3 fF to any signal net. THD is 0.96 percent at tt and 1.80 at ss_cold. Shown by the trim bench on the extracted core at tt and ss_cold.

## Ratio spread wider than the target's band allowed

Over 50 mismatch samples at tt on the extracted core, the oscillator-to-filter ratio at code 32 has a mean of 0.8662 and a sigma of 1.92 percent, against 1.4 percent from the trim bench's six samples. With the target count of 111 the band of ratios that keeps every calibrated f0 within 1.90 to 2.10 MHz runs from 0.833 to 0.911, so its lower edge lay 1.97 sigma below the mean, and 3 of the 50 samples fell under it (f0 up to 2.110 MHz). The target count is now 110, whose band of 0.826 to 0.903 holds every sample and lies 2.43 and 2.22 sigma from the mean. Shown by `make ratio-mismatch` (`doc/ratio_mismatch.md`).

## Newton failures at the comparator's edges at ff_cold

Every transient bench took 2 to 2.5 times as long at ff_cold as at the other corners, and the top bench at ff_cold alone took 32 minutes of a 42-minute CI run. The time went to failed Newton solutions at the falling edges of the comparator's output, each about 100 iterations. They came from the model bin of nfet_01v8 with W of 0.84 um or more and L under 0.18 um at -40 C, which held the output NMOS xi3n (w=1 l=0.15). xi3n is now 0.18 um long, and the top run at ff_cold takes 667 CPU seconds against 2377 with the same code and f0 within 0.1 percent. Shown by the comparator alone and the top bench at tt and ff_cold (`runs/citime/README.md`).

## Short chain units drawn open

With the zp2 chain's units shortened to w=1 l=3, the first drawing of the core failed LVS and DRC. The second drain and source strap of the two-finger xzum lay below its 1 um fingers and missed their contacts, which left its source open, and the zl stitch's via2 landed 0.335 um from xzl_pc's drop, which broke via2 spacing. layout/core.tcl now joins a strap that misses its fingers' contacts to its column on metal 1, and leaves the stitch's via out where a drop of the same net already lands on the track. The base layout extracts the same with and without the change. Shown by `signoff run signoff/core.toml --only drc,lvs` (`runs/chainpole/README.md`).

## Calibrated f0 above 2.10 MHz at fs_hot

At the fifth sign-off corner, fs_hot (fs, 1.71 V, 105 C, res and cap low), the trim bench calibrated to code 32 and 2.1102 MHz, and the whole circuit to code 32 and 2.1063 MHz, against 2.10. The oscillator-to-filter ratio there was 0.854, below the band of 0.863 to 0.944 that the target count of 115 allowed. In the kit's fs corner the lvt pmos threshold moves by 0.155 V, so a pmos mirror unit needs only 0.275 V of vsg when hot, and the cascodes of the pmos line inputs, whose diodes are taken at the cascode's drain, ran in triode. Every pmos copy then carried 8 % more than its input, which moved the zu line's rest from 6.5 to 10.8 uA and starved the zl line (design review H1). The pmos copies' cascodes now take their bias from a replica line input, which leaves a copy error of -0.3 to 1.7 % at fs_hot, and the zu rest (now with a window of 0.4 ibn) within 7.0 to 8.5 uA at twelve corners. Shown by the operating point of the core alone and the ratio and trim benches on the extracted core (`runs/lag/README.md`).

## Erratic oscillator edges at a 4 ns step

With the replica bias in place, the trim bench's oscillator, which runs at a largest step of 4 ns, gave oscillator-to-filter ratios of 1.05 at tt and steps of 51 % from code 32 to 33. At 1 ns the same deck gave a steady period. The zp2 chain's cascodes and clamp sat on vcn, and the zu and zl lines swing by 0.6 V when they cut off, which put 60 mV of ripple on vcn and so on every nmos line. The chain now has a cascode bias of its own (vcz), vcn's ripple is 4 mV, and the 4 ns runs are steady again. Shown by transients of the trim bench's oscillator deck at 4, 2, 1 and 0.5 ns (`runs/lag/README.md`).

## Oscillator dying under mismatch

In 3 of 100 mismatch samples of the ratio bench (tt sample 39, fs_hot samples 7 and 39) the oscillator toggled two to four times after the kick and then stopped. Raising zp2's gain to keep the growth margin did not help. In tt sample 39 the zu line rested near cut-off (zu at 0.530 V against 0.736 V without mismatch), so the chain passed one half of the signal only. The rests of zu and zl are small differences of copies near 30 uA each, and their mismatch gave zu a sigma of 2.4 uA at a rest of 5.8 uA. The chain's window is now 0.4 ibn instead of 0.3 ibn, which puts the rests of zu and zl 3.2 and 4.3 sigma from cut-off. Shown by `make ratio-mismatch` and by 60 mismatch samples of the core's operating point (`runs/lag/README.md`).

## Step bench returned a false operating point

In a trial of the step bench that started each code from the previous code's solution, f0 read up to 3.6 percent low at three codes at ff_cold and the largest step rose to 4.6 percent. Source stepping had failed there, and ngspice 45 then ran its default transient operating point, which returns the state 10 us after power-up as a success with no error. The bench now turns that fallback off (`optran 1 1 1 0 10u 0`) and stops with an error when an operating point fails, and the switching devices of the changed bit start from those of a bit already at the new level, so no code reaches source stepping. Shown by `runs/stepop/README.md`.

## Kick of 262 to 280 mV at fs_hot

At fs_hot the startup bench read the kick as 262 and 280 mV at codes 0 and 63, against about 150 mV at the other corners. The kick resistor hangs from the park line, and its drop was as designed (135 mV with low resistors at 105 C), but during the kick the park line stood 127 mV above vmid (0.971 against 0.843 V). The park follower can sink only what its sink carries, 25 uA, and at fs_hot the parked outputs push about 39 uA into park, with the kick's 10 uA on top, where at tt they draw about 45 uA from it. Its shunt and input were nearly off (2.1 and 0.4 uA). The sink now carries 75 uA, the follower stays in regulation (park 2.5 mV above vmid), and the kick reads 136 and 144 mV at fs_hot and 99 to 193 mV at every other corner and crossing. Shown by the park follower's currents in the startup bench's deck and the startup bench at the five corners, extracted core (`runs/kick/README.md`).

## Park loop at 33 degrees

With the park follower's sink at 75 uA its shunt pmos carries more (during the kick 22 uA at fs_hot and 107 uA at tt, against 2 and 56 uA), and its gm moved the park loop's unity gain to 68 to 101 MHz at the sign-off corners, near the pole of the follower's output. The loops bench gave the park loop 32.9 to 39.5 degrees at the five sign-off corners against the specification's 45. The follower's compensation capacitor is now 1.57 pF instead of 0.45 pF, which puts the crossing at 32 to 47 MHz and the margin at 55.7 to 60.6 degrees, and 56.0 or more at the seven crossings. Shown by the loops bench with each capacitor width in turn, extracted core with the vmid block from its schematic (`runs/kick/README.md`).

## Codes run out at sf, 1.71 V, -40 C

At xsf_cold (the kit's sf models, 1.71 V, -40 C, res and cap high) the search ended at code 63 with f0 at 1.902 MHz, and f0 rose only 10.6 percent from code 32 to code 63. The kit's sf pmos is the slowest of all its corners, so the two pmos gate-source drops and two saturation voltages of each cell's x branch did not fit in 1.71 V: x3 stood at its Vdsat and the sinks below x4 29 mV under theirs. The pmos line units are now w=42 l=0.5 instead of l=0.75, and the vmid replica's pmos diode with them, so vmid rises by 28 mV. The search now ends at code 42, with 2.252 MHz at code 63. THD there stays above 2 percent and is listed. Shown by the AC scans of the schematic core and the trim and step benches on the extracted core (`runs/h5/README.md`).

## Replica line input at l=0.5 lowered f0 at fs_hot by 10 percent

In the first attempt at the span at xsf_cold, every pmos line unit and the replica line input xrm went to l=0.5. fs_hot then calibrated to 1.765 MHz, with the oscillator-to-filter ratio at 1.019. xrm sets the cascode bias of every pmos copy from its own drain voltage at a quarter of the line current, and at l=0.5 its density no longer matched the lines', so the copies' vds moved with it at fs_hot. xrm is back at l=0.75, and fs_hot calibrates to 1.988 MHz. Shown by the AC scans of the schematic core and the trim bench on the extracted core (`runs/h5/README.md`).

## No oscillation at fs_hot in the 200 kHz range

In range 1 the oscillator at fs_hot (the kit's fs models, 1.71 V, 105 C, res and cap low) toggled once after the switch-over and decayed at codes 0 and 63, while the other four corners started within 12 to 29 us. The fs models move the lvt pmos threshold by 0.155 V, so at 105 C and the range's line currents of 1 to 3 uA the pmos line inputs run at a vsg of 33 to 91 mV. A line input whose diode is taken at its cascode's drain cannot hold a larger vds than its vsg, so each input sits in triode and its copies carry 22 to 120 percent more than it does. At code 63 the zu line rests at 3.3 uA against 0.97 uA at tt, and the zl line and zp2's copy are cut off. Matching the replica line input to the lines restored the zp2 chain but not the oscillator, and twice the current started it only at code 63, where f0 no longer reaches 200 kHz. The oscillator tap is now 0.6 ibn in range 1 (0.2 ibn in range 0), and fs_hot starts at codes 0 and 63 in 10 us and calibrates to 0.1927 MHz with Q 0.889. The pmos lines there stay in triode, and the copier leaves -0.58 uA of DC at lp. Shown by the headroom bench at range 1 and code 63 at tt, ss_hot and fs_hot (schematic), and by `make startup-low` and `make thd-low`, extracted core (`runs/lowrange/README.md`).

## Oscillators stopping under mismatch in the 200 kHz range

In `make ratio-mismatch-low` the oscillator stopped after its first edge in 2 of 50 samples at tt with the tap at 0.2 ibn, and in 4 of 50 with 0.6 ibn, and two of the trim bench's six samples stop at codes 20 and 32. In sample 6 at code 32 the zu line's gate rests at 0.589 V and the zl line's at 0.270 V, so zl is cut off and zp2 stays at its limit, with na held 55 mV above vmid. In a running sample zl's gate swings from 0.06 to 0.55 V around 0.40 V. This is the fault that widening the zp2 chain's window to 0.4 ibn mended in range 0: in range 1 the copies run in weak inversion, where a threshold mismatch moves a copy by a larger share of its current, and the larger tap of range 1 puts more current through the p cell's copies, so the zu line's rest spreads further against the same window. On the schematic a window of 0.6 ibn kept all 50 samples running, against 3 of 50 stopped with 0.4 ibn. It is not taken yet, because the window sits in the drawn core and changes range 0 too, and the ratio's spread under mismatch, which it does not lower, keeps the range's mismatch rows unmet anyway. Shown by `make ratio-mismatch-low`, the trim bench's samples at range 1, a transient of sample 6's and sample 2's oscillator decks to 40 us with the zu and zl nets probed, extracted core, and the ratio bench's 50 samples with the window at 0.6 ibn, schematic (`runs/lowrange/README.md`).

## DAC step of 2.75 percent at fs_hot in the 200 kHz range

With 7 more offset units in range 1 (N = 43), the step bench at range 1 gave a largest step of 2.75 percent at fs_hot, at code 0, against the specification's 2.5 percent, while the other four corners gave 1.96 to 2.05 percent. At fs_hot f0 falls faster than the bias towards code 0, so the step at code 0 is that of about 36 units, not 43, because the pmos lines there run in triode (see the note above on fs_hot). Range 1 now adds 13 units (N = 49), and the largest step is 2.19 percent at fs_hot and 1.75 to 1.80 percent elsewhere. Shown by the step bench at range 1 at the five corners, extracted core (`runs/lowrange/README.md`, and the clean-clone run of bf74e2b).
