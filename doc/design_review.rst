Design review
=============

The architecture was reviewed before design by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand; nothing was simulated in the review.
A second reading of the plan added cases R1 and R2, and case D1 was met in design, in the trim bench
under mismatch. The landed circuit, its benches and the layout plan were read next (R3 to R13, L1 to
L5). Then the drawn core was run from a clean clone at further corners (H1 to H6) and the plan of the
second range was read (S1 to S5, and its lesser points S6 to S8). Each case below is covered by the bench or run named beside it. A
case that is open, or whose bench is not built yet, stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ss_cold, 1.71 V, code 63. Diode-input translinear cells put a PMOS Vsg on both sides of y and x,
       so the stack needs 1.67 to 1.89 V, and mid-rail switch gates barely turn on their NMOS.
     - high
     - Gate-input mixed translinear cells with loop devices near an inversion coefficient of 1 to 2,
       PMOS wells on their sources, vmid from a replica of the y branch, switches sized on the PMOS alone.
     - Every row at ss_cold. The headroom table in ``doc/headroom.md``.
   * - F2
     - The 1.2 tap planted on the n cell leaves a damped loop with Q of 7 to 11, whose kicked ringing
       gives comparator edges for about 1 us, so a first-edge start-up figure passes with no oscillator.
       A sigma(Rn/Rp) of 7 percent leaves the damping margin at two sigma.
     - high
     - toggle_us is the start of an unbroken run of edges lasting to the end of the run, 10 us after the
       switch-over edge, else 1000. On the drawn core the comparator keeps toggling to the end of the run
       with the planted tap, and the decay rule of R2 catches it at code 0 (the amplitude at na falls by
       13 to 19 percent a microsecond), while at code 63 the faulted loop still grows.
       Loop devices sized for sigma(Rn/Rp) under 3.5 percent. The random gain errors of the class-AB
       copies in zp2 and zn eat the same margin, which the plan did not count: zp2 runs at a gain of 1.1
       on both its parts, which leaves the oscillation frequency unchanged and raises the growth margin
       from about 14 to about 25 percent. The gain stays under 1.136, at which the loop with the tap on
       the n cell would start to grow.
     - startup, startup_mismatch. The planted fault ``tests/faults/tap_on_n_cell.patch`` must fail startup.
   * - F3
     - zp2 limited at a fixed current while the cell bias follows the code, so the oscillator runs up to
       4.8 percent above its small-signal frequency near code 0 at ff_cold.
     - high
     - zp2's standing current is a mirror of IBn, so the injected current limits at a fixed share of the
       cell bias at every code.
     - f0_calibrated and function at ff_cold and ss_hot. trim prints osc_ratio.
   * - F4
     - One synchroniser on the rising edge makes every count even, and a read right after the window can
       catch a moving count.
     - medium
     - One synchroniser for each edge counter, clocked on its own edge, and the read 16 cycles after the
       window closes.
     - logic bench case with 134 and 135 edges. calibration_time.
   * - F5
     - ss_hot, code 0 to 1. With k near 0.82 an offset of 30 units gives a 2.7 percent step, and
       width-scaled cells add DNL.
     - medium
     - Offset N between 34 and 40, set from the measured f0 at every code and corner. Binary weights of
       one unit cell.
     - dac_step at every corner. The step bench prints f0 at codes 0 and 63.
   * - F6
     - The per-bench run times added to over 200 CPU minutes.
     - medium
     - Oscillator periods over 8 cycles after a fixed settle. Per-run budgets.
     - CI prints the wall time of each bench.
   * - F7
     - Parked outputs on vmid change the vmid load with mode, which moves the oscillator-to-filter ratio by up
       to 1.25 percent with code.
     - low
     - Parked outputs go to a separate park follower, so only xn returns to vmid.
     - loops prints vmid_ohm. trim prints osc_ratio.
   * - F8
     - vkick taken from a divider carries the follower's Vgs and its drift, so the kick spans 60 to 230 mV.
     - low
     - vkick is vmid plus a fixed current in a res_high_po.
     - startup prints kick_mv at every corner.
   * - F9
     - Divider noise through vmid refers to the input at 9 to 15 pA/rtHz.
     - low
     - RC filter with its pole below 100 kHz ahead of the vmid follower.
     - noise (stretch row).
   * - R1
     - An oscillator that starts 9 us after switch-over (within the start-up limit) misses 5 us of a
       first window that opened 4 us after switch-over. The count reads low, the top bit is kept for good,
       and f0 ends about 10 percent high with done asserted.
     - high
     - The first count waits 96 clock cycles (12 us) after switch-over. Later code changes wait 32 cycles.
     - logic bench, calibration_time.
   * - R2
     - A sample with 1 percent net damping rings for long enough to pass the start-up row at code 0, then
       dies during calibration, so counts near zero keep every later bit.
     - medium
     - The startup bench also prints 1000 when the oscillation amplitude at na falls by more than
       1.3 percent between two windows of 1.5 us whose starts lie 2.5 us apart, the second ending with
       the run. Every steady decay of 0.63 percent per microsecond or faster is caught at any phase
       (0.65 with the earlier rule of 3 percent over two halves of a 10 us span), which is a damping
       ratio near 0.001 at 0.93 MHz, so a sample with 1 percent net damping fails.
     - startup, startup_mismatch.
   * - D1
     - The plan gives the oscillator-to-filter ratio 1.0 percent of spread under mismatch, from the tap
       and the cell matching. The oscillator also closes its loop through zu's four class-AB copies, which
       the filter does not use, and their random gain errors spread the ratio by 2.5 percent (sigma), so
       one of six trim samples at tt calibrated to 2.107 MHz.
     - high
     - The four zu copies are two units each, and a clamp holds the zu line when it is cut off, so the
       copies' drains stay still in filter mode. The ratio spreads by 1.4 percent and the six samples
       calibrate to 1.977 to 2.036 MHz (trim bench, schematic).
     - f0_calibrated_mismatch. trim prints osc_ratio and thd_pct.
   * - R3
     - The search keeps codes whose count is at most the target, so f0 holds within 5 percent only over a
       band of about 7 percent of the oscillator-to-filter ratio. The zp2 chain's lag sets much of that
       ratio, and drawn wiring on zu, zl and zp2 lowers it further.
     - high
     - The chain's mirror units (xzum, xzl_n, xzlm, xzp2_n) are w=1 l=3 instead of w=2 l=6, at the same
       W/L and current, which moves their poles from near 20 to near 80 MHz. The chain's lines are
       stitched between the two buses at their own drops, which cut their wiring from 150 to 99 fF (zu)
       and 117 to 71 fF (zl). On the extracted core the ratio at code 32 rose from 0.869 to 0.912 at
       tt and from 0.850 to 0.900 at ff_cold (ratio bench, ``runs/chainpole/README.md``). Over 50 mismatch samples at tt it has a mean of 0.9047
       and a sigma of 1.43 percent (0.8662 and 1.92 percent before), and the target count is now
       115, whose band (0.863 to 0.944) holds all 50 samples 3.2 and 3.0 sigma from the mean.
     - f0_calibrated and function at every corner, on the extracted core. ``make ratio-mismatch``
       (``doc/ratio_mismatch.md``).
   * - R4
     - MIM units of 30.5 um are clamped to 30 um by the generator, so the drawn core would be 3 percent
       smaller than the schematic and fail LVS.
     - high
     - Each capacitor is 18 units of 28.7 by 28.7 um (30.0 pF) in the schematic and in the layout.
     - lvs of the core. The step bench at every corner, now on the extracted core.
   * - R5
     - Filter mode. The comparator is disabled and its input stage is off, so the conveyer's class-AB
       ncmp copy drives only its wire and swings from rail to rail under signal (0.08 to 1.71 V at tt
       and 0.04 to 1.83 V at ff_cold with the 5 uA tone at f0). Its cascode kicks the shared pmos
       cascode line vcp by 18 mV at tt, while the gate lines rp4_n and rn3_n move as with the node
       held.
     - medium
     - None. The swing is real, but holding ncmp raises THD: 0.51 to 0.64 percent at tt with a diode
       hold, and 0.51 to 0.65 at tt and 1.45 to 1.60 at ff_cold with the input stage left on. Cutting
       the copy off in filter mode through its cascode gates (ideal switches) raises it from 0.57 to
       0.73 at tt. Of the four ways tried, the floating copy gives the lowest THD, and the cause
       inside the conveyer was not found. Listed in ``signoff/pending``.
     - thd at every corner. Tone runs at tt and ff_cold in ``runs/review``.
   * - R6
     - The loops bench stood in for the vmid load with 100 fF and 2.65 kohm. The real node carries xn
       with x3_n and x4_n and their wells, and the copier's input.
     - medium-high
     - The loops bench cuts the vmid and park followers with the core and the copier attached, plus
       110 fF for the wells on xn. The old follower's vmid loop then keeps 52.6 to 59.4 degrees over
       the corners, and the follower of R7 keeps 68.5 to 74.3.
     - stability at every corner (loops).
   * - R7
     - During the kick the n cell drives 150 mV/Rn into vmid (82 uA at tt and 110 uA at ff_cold,
       code 63), against a follower sink of 40 uA, so vmid rose and the kick fell to 94 mV at
       ff_cold, code 63.
     - medium
     - The vmid follower sinks 150 uA, with its shunt device widened to keep its density and 1 pF
       of compensation to keep its margin (68 to 74 degrees with the core attached). The kick
       resistor is 2 percent longer to centre the kick between ff_cold and ss_hot. The kick is now
       122 to 179 mV at codes 0 and 63 over the four corners, and the resistor's own spread leaves
       1 to 2 percent to either end of 120 to 180 mV. Supply current at tt rises from 0.566 to
       0.670 mA.
     - startup prints kick_mv at every corner. stability, supply_current.
   * - R8
     - Q at the calibrated code is 1.14 to 1.18 at the corners and up to 1.225 over six mismatch samples
       (trim bench, extracted core), against an ideal of 1.00 and a limit of 1.25. The conveyer's copies
       and followers lag. The loop through both integrators lags by 0.084 rad at f0, mostly in zn's copy
       of Ip and in Zp, and zn's copy of In passes two mirror stages where its copy of Ip passes one,
       which acts as -1.8 pF on na. Half of the excess sits on the n cell's mirror gate lines, whose
       units are sized by mismatch (D1).
     - medium
     - Partly fixed. zn takes 0.95 of ixp (H2), which sets Q near 0.95 of its value, with zp2's gain at
       1.15 to keep the oscillator's growth margin, and the pmos line units at l=0.5 (H5) lag less.
       Q is 1.067 to 1.129 at the five sign-off corners (trim, extracted core, ``runs/h5/README.md``),
       so the margin of 10 percent (1.136) holds at all five, and 1.040 to 1.161 at the seven
       crossings (``make crossings``, ``doc/crossings.md``), where xt_hot_rc_low (1.161) and
       xsf_hot_rc_low (1.156) miss it. C2 at 1.25 times C1 had brought Q to 1.004 to 1.038, but the
       specification fixes two equal capacitors of 30 pF. Listed in ``signoff/pending``.
     - q_calibrated, q_calibrated_mismatch, core_q, and ``make crossings``. Analysis and the unequal
       split in ``runs/qlag/README.md``, the zn and zp2 gains in ``runs/lag/README.md``.
   * - R9
     - The logic testbench runs the planning corners of ``model/corners.txt`` at the old target of
       137, not the corners that the model bench fits at the target of 115.
     - medium-high
     - Open. Listed in ``signoff/pending``.
     - logic_bench, once it reads the fitted corners.
   * - R10
     - The counters are read 2 us after the window closes, which is safe only above about 1 MHz, while
       ss_hot runs near 0.97 MHz at codes 0 and 1.
     - medium
     - Open. Listed in ``signoff/pending``.
     - A logic testbench case at 0.6 MHz, not written yet.
   * - R11
     - A dead oscillator counts 0, keeps every bit and ends at code 63 with done asserted.
     - medium
     - Open. The no-edge flag comes with the trial timer of the second range (S2). Listed in
       ``signoff/pending``.
     - A logic testbench case with no oscillator, not written yet.
   * - R12
     - The reset test never resets inside a count window, and no case restarts mid-search.
     - medium-low
     - Open. Listed in ``signoff/pending``.
     - logic_reset, once it resets inside a window.
   * - R13
     - Gated decisions in the benches (the start-up decay rule and late edges, the worst model error,
       the least phase margin) have no known-answer tests.
     - medium
     - Open. ``measure.toggle_time`` has its tests, the others not yet. Listed in ``signoff/pending``.
     - tests/test_measure.py.
   * - L1
     - The generator's w is the width of one finger, so the schematic's total width would be drawn nf
       times too wide.
     - high
     - The layout script reads w, l and nf from the schematic, passes w/nf and stops on a width that
       does not split into its fingers.
     - lvs of the core (sizes within 1 percent).
   * - L2
     - 16 units of 30 um give 29.1 pF, 17 break the checkerboard.
     - high
     - 18 units of 28.7 um for each capacitor in a 6 by 6 checkerboard.
     - lvs of the core.
   * - L3
     - The generator's array mode straps the top plates of a column on metal 4, which shorts nb to na in a
       checkerboard.
     - high
     - One generator instance a unit. nb and na cross each array row on metal 5 with a via4 onto their own
       units.
     - lvs of the core.
   * - L4
     - A contact removed from a gate line that poly still joins leaves LVS clean, so such a planted fault
       proves nothing.
     - medium
     - The planted fault removes the via that is the only path from the drain of the diode-connected ibp
       input (xbd_p) to its track.
     - faults of the core configuration (``tests/faults/ibp_diode_open.patch``, LVS must fail).
   * - L5
     - Signal n-wells beside their twins fall within 4.5 um of a deep n-well, and two deep n-wells need
       6.3 um between them.
     - medium
     - One deep n-well under the nmos row holds the four p-well holes of x1 and x3 of both cells, with
       n-well strips on vdd between them and each p-tap joined to its source. The four signal n-wells
       stand in the pmos row, tens of um away.
     - drc of the core (Magic's nwell.7 and dnwell rules, the PDK's KLayout deck).
   * - H1
     - fs, 1.71 V, 105 C, res and cap low, extracted core. The oscillator-to-filter ratio was 0.854 at
       code 32, below the 0.863 that the target count of 115 allowed, so the search ended on code 32 at
       2.110 MHz (trim) and 2.106 MHz (whole circuit). The kit's fs models move the lvt pmos threshold
       by 0.155 V, so a pmos mirror unit needs only 0.275 V of vsg when hot, and the cascodes of the
       pmos line inputs ran in triode. Every pmos copy carried 8 percent more than its input, the zu
       line rested at 10.8 uA against 6.5 uA at tt, and the zl line at 1.4 against 3.5 uA.
     - high
     - Fixed. The pmos copies' cascodes take their bias from a replica line input (xrm, xrc, xrq), so
       a copy's vds follows its input's in either region of the input cascode, and the zp2 chain's
       nmos cascodes and clamp have a bias line of their own (vcz). The copy error at fs_hot is -0.3
       percent (p cell) and 1.7 percent (n cell), and the zu rest lies within 7.0 to 8.5 uA over twelve
       corners. The chain's rest is still the difference of its copies, whose mismatch moves zu by
       2.4 uA for one sigma, so the chain's window is now 0.4 ibn, which keeps zu and zl 3.2 and 4.3
       sigma from cut-off. The ratio at code 32 spans 0.890 to 0.926 over the five sign-off corners,
       and the target count stays 115. ``runs/lag/README.md``. With the pmos line units at l=0.5 (H5)
       the mean ratio under mismatch at fs_hot lies 2.1 percent above that of tt, against 5.1 percent
       before.
     - f0_calibrated and function at fs_hot (trim 1.9878 MHz at code 31, extracted core,
       ``runs/h5/README.md``), and the ratio under mismatch at tt and fs_hot
       (``doc/ratio_mismatch.md``, ``make ratio-mismatch`` on the final core), where 2 of 50 samples at tt can calibrate up to 2.107 MHz and none of 50 at fs_hot leaves 1.90 to
       2.10 MHz.
       That share is listed in ``signoff/pending`` (review_h1).
   * - H2
     - tt, 1.80 V, 105 C, res and cap low, extracted core. Q at the calibrated code was 1.273 against
       1.25, the lag of R8 growing with temperature and with a low capacitor corner.
     - high
     - Fixed. zn takes 0.95 of ixp, which leaves a damping term of 0.05/(rp c2) and takes about 5
       percent off Q at every corner. zp2's gain rose from 1.1 to 1.15 to keep the oscillator's
       growth margin. Q at xt_hot_rc_low was then 1.205, and is 1.161 with the pmos line units at
       l=0.5 (H5, ``make crossings``, target 115). ``runs/lag/README.md``.
     - ``make crossings`` at xt_hot_rc_low (trim).
   * - H3
     - fs_hot. The kick reads 262 to 280 mV instead of about 150 mV, with vmid at 0.843 V.
     - low
     - Fixed. The resistor's drop was as designed (135 mV), but the park line, which the kick resistor
       hangs from, stood 127 mV above vmid during the kick: the park follower's 25 uA sink could not
       take the 39 uA that the parked outputs push into park at fs_hot and the kick's 10 uA. The sink
       now carries 75 uA, and the follower's compensation capacitor is 1.57 pF instead of 0.45 pF to
       hold the park loop's margin with the shunt's larger gm (55.7 degrees or more at the sign-off
       corners). The kick reads 136 and 144 mV at fs_hot and 121 to 176 mV at the other sign-off
       corners (startup, extracted core), and 99 to 193 mV at the crossings. Supply current at tt
       rises by 50 uA. ``runs/kick/README.md``.
     - startup prints kick_mv at fs_hot, stability (the park loop), ``make crossings``.
   * - H4
     - The 351 fF between nb and na from the metal 5 crossings was suspected of raising Q. Removed from
       the extracted netlist, it moved Q at tt from 1.156 to 1.159.
     - none
     - No change.
     - core_q.
   * - H5
     - sf, 1.71 V, -40 C, res and cap high, extracted core. The top codes compress (k of 0.49), so the
       search ends at code 63 with f0 at 1.902 MHz and THD at 2.80 percent.
     - high
     - Span fixed, THD open. The kit's sf models move the lvt pmos threshold by -0.149 V (the nmos by
       -0.027 V), so a pmos line unit needs 0.785 V of vsg cold, and x3's drain, which is its line's
       gate, stands only 90 mV above xp at code 32 (130 mV at ss_cold, 377 mV at tt), from the
       operating point of the core alone (``runs/lag/opdeck.sh``). This is the converse of H1. The
       pmos line units are now l=0.5 instead of 0.75, with the replica line input kept at 0.75 (at
       0.5 it lowered f0 at fs_hot by 10 percent), and the vmid replica's diode at l=0.5, so vmid
       rises by 28 mV. The search at xsf_cold ends at code 42 of 63 with f0 at 2.0365 MHz, Q 1.040,
       and code 63 gives 2.252 MHz. THD there is 2.563 percent (2.525 percent in the best attempt, not
       kept). It falls with the supply (1.934 percent at 1.89 V) and with a wider x3, which raises it
       at ff_cold. Three attempts are recorded in ``runs/h5/README.md``. The THD is listed in
       ``signoff/pending`` (review_h5).
     - ``make crossings`` at xsf_cold (trim, ``doc/crossings.md``).
   * - H6
     - In the top bench the first count window's bp current alternates by about 2 uA between time
       points, which looks like trapezoidal ringing at xtrtol 7.
     - low
     - Not examined yet. It is gone by the last trial, and the search's codes match the trim bench's.
     - function at every corner.
   * - S1
     - Range 1, filter mode, mismatch. The copier's 10 uA bias leaves a DC offset near 1.5 uA (sigma)
       at nb, which moves f0 by more than 5 percent once the cells run near 1.3 uA.
     - high
     - The copier's bias comes from the DAC's ranged line, so in range 1 it falls to 0.60 uA at tt
       with the cells' bias. The DC at lp with no input, which carries the copier's offset and the core's,
       spans 0.064 to 0.254 uA over the four of the trim bench's six samples at tt that oscillate, which
       calibrate within 0.19 to 0.21 MHz. At fs_hot the copier's pmos input runs in triode and the DC at
       lp is -0.58 uA, and that corner calibrates to 0.1927 MHz with Q 0.889
       (``runs/lowrange/README.md``).
     - f0_calibrated_low_mismatch, the trim bench's lp_dc_ua at range 1.
   * - S2
     - Range 1, osc_sq stuck after switch-over. The reciprocal counter waits for its first edge forever.
     - high
     - A trial timer from each code change ends a trial at 1023 cycles as slow. Not built yet.
     - Logic testbench cases with osc_sq stuck low and high and stopping after 1 and 3 periods.
   * - S3
     - Range 1, ss_hot against ff_cold. At a fixed current f0 spreads 2.14 to 2.20 with temperature and
       the MIM corner, more than the DAC spans at a 2.3 percent step.
     - high
     - A Widlar pair fed from iref sets the ranged line in range 1, with 13 more offset units (N = 49)
       and a resistor of 445 um, set from the step bench at range 1 at the five corners. The raw spread at
       mid-code is 1.745 and the span 2.06 to 2.30, with 8.5 percent beyond 200 kHz at each end. The loop
       devices are not in deep weak inversion: at a fixed current f0 moves 0.5 percent from ss_cold to
       ss_hot, and a fixed current gave a spread of 1.507 over four corners, but it left no oscillator
       gain at fs_hot (``runs/lowrange/README.md``).
     - dac_step_low (2.19 percent at most), raw_spread_low.
   * - S4
     - Range 1, mismatch. The copies' gm/Id rises in weak inversion, so the ratio's sigma may reach 2 to
       2.8 percent.
     - medium
     - ``make ratio-mismatch-low`` gave a sigma of 3.99 percent at tt, 14 of 46 samples outside the
       band of the target 148 and 4 of 50 whose oscillator stops, because the zp2 chain's zl line cuts
       off. Six low-range trim samples run in CI, and two of them stop. On the schematic a zp2 window of
       0.6 ibn keeps every oscillator running, while neither it nor larger tap or chain devices lowers
       the sigma below 3.66 percent (``runs/lowrange/README.md``). Unmet, listed in ``signoff/pending``.
     - f0_calibrated_low_mismatch, ``doc/ratio_mismatch.md``.
   * - S5
     - The plan's CPU sum was 231 against 190 minutes with no saving named, and the low range's top bench
       needs about 390 us of circuit time.
     - medium
     - The startup run is shorter (10 us at 8 ns steps), the step bench starts each code from the
       previous code's solution, and the model's oscillator runs and the trim bench's tone take longer
       steps (``doc/ci_time.md``). Holding the top bench's clock after done saved under 4 percent of its
       iterations and moved f0 and Q, so it was not taken. The low range's top bench runs at tt only.
     - The CPU total that ``.ci/run`` prints, against the four-corner run on the same machine.
   * - S6
     - Lesser point of the reading: in range 1 the comparator's standing current must track IBn, or the
       swing at x at code 0 and -40 C is about two sigma of the xdy and xda offset.
     - low
     - The comparator takes its bias from the DAC's ranged line (0.60 uA at tt in range 1), and in
       range 1 five more MIM units put its lowpass corner near 44 kHz. osc_sq toggles within 9 to 38 us
       of the switch-over at codes 0 and 63 at the five corners (``runs/lowrange/README.md``).
     - ``make startup-low``, the trim bench at range 1.
   * - S7
     - Lesser point of the reading: in weak inversion the self-cascode bias lines leave about 1.6 UT
       across the PMOS mirrors.
     - low
     - ``make headroom-low`` at ss_cold, code 63: x3 keeps 240 mV and the pmos line inputs 66 mV, and
       only the floating ncmp copy's cascode is under its Vdsat (``doc/headroom_low.md``). At fs_hot the
       pmos line inputs run in triode, which stopped the oscillator there until the tap of range 1 was
       raised to 0.6 ibn (design failure note, No oscillation at fs_hot in the 200 kHz range).
     - ``make headroom-low``, ``make startup-low``, f0_calibrated_low and q_calibrated_low at fs_hot.
   * - S8
     - Lesser point of the reading: the trim bench's oscillator window and both AC sweeps must scale with
       the range.
     - low
     - In range 1 the trim bench waits 12 us after the kick, skips 2 periods and counts 8 MHz cycles over
       4, as the logic will, and its AC sweep, like the step bench's, runs from 0.03 to 1.2 MHz.
     - f0_calibrated_low, dac_step_low.
