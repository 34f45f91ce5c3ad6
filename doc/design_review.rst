Design review
=============

The architecture was reviewed before design by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand; nothing was simulated in the review.
A second reading of the plan added cases R1 and R2, and case D1 was met in design, in the trim bench
under mismatch. Each case below is covered by the bench or run
named beside it. A case whose bench is not built yet stands in ``signoff/pending``.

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
     - toggle_us is the start of an unbroken run of edges lasting to the end of a 25 us run, else 1000.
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
     - The startup bench also prints 1000 when the oscillation amplitude at na falls by more than 3 percent
       from the first to the second half of the last 10 us, so only a sustained limit cycle passes.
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
