Design review
=============

The plan was reviewed before design work, by reviewers who had only the specification and the
plan, and every fault below was fixed in the architecture. The table keeps the result with
what covers each item now and what comes later. "Bench" means a deck in ``benches/`` judged by
``signoff run signoff/fusedlowpass.toml``. The figures of a failing case are the review's hand
calculations. The measured figures are from the schematic, in the CI run on commit 64df5a0
unless the failure log is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long NMOS at ff, 70 C conducts 3 to 30 nA at W/L = 1 with its gate at VSS, so a
       nanoamp sink carries more than its tail and the bench's IBIAS mirror reads 20 % high.
     - serious
     - Every nanoamp NMOS is a series stack near W/L 1/200 with about 400 um2 of gate, and
       keeps Vgs above 4 UT at fast_hot. The core's sinks are copies of each follower's own
       free drain, so no sink line is shared.
     - The ``bias`` bench (one follower on the tree) prints each sink's current over the
       current it copies and IBIAS over its ideal value; rows ``bias_sink_output`` and
       ``bias_sink_complement`` hold it within 0.95 to 1.05 at fast_hot, at 1.08 and
       1.32 V. The cutoff and thd rows at fast_hot.
   * - R2
     - The follower that charges C1 works at y = (f/f0)(1/Q)(A/2nUT) of its tanh range, near
       0.9 % THD at slow_cold for a plain pair, and 3.7 % if one follower carries both
       capacitor currents.
     - serious
     - In the core no follower carries both currents: XOUT carries C1's, XIN and XC2 carry
       C2's and XREP drives no capacitor. The slope factor that the bias bench measures at fast_hot is 1.47 rather than 1.15,
       which widens the range. The thd bench on the schematic gives 0.33 % at tt and 0.44 % at
       slow_cold against the 1 % limit, and XOUT peaks at 0.37 of its tanh ceiling at tt (0.39 at slow_cold), so the
       linear range is not widened.
     - The thd row at every corner; the thd bench prints each follower's peak current over
       its tanh ceiling. A transistor amplitude sweep at slow_cold is later work.
   * - R3
     - n from the kit's short-channel slope puts the cutoff high, 126 Hz at fast with cap bcs.
     - serious
     - The cutoff is centred on 98 Hz (97.95 Hz at tt) with n measured on the real pair device (the ``bias``
       bench prints it as ``slope_factor``).
     - The cutoff row at every corner and the cutoff_mismatch row at slow_cold and fast_hot.
   * - R4
     - Flicker was left out of the noise budget, which then reaches 38 to 44 uVrms.
     - serious
     - Pair devices of 640 um2, NMOS stacks of 392 um2, sinks copied from each follower's
       own free drain, and C1 = 300 pF, C2 = 150 pF. A slow_hot corner covers the worst
       flicker.
     - The output_noise row at every corner. The noise bench's post script prints the share
       of each block and device kind and the flicker share (at tt: core PMOS 41 %, core NMOS
       16 %, mid-rail buffer 27 %, flicker 20 %, schematic).
   * - R5
     - A control held high in power-down, and unstacked drivers, leak tens of nanoamps at
       fast_hot.
     - serious
     - Every control is low in power-down, VDDA drivers and the header are stacked, the level
       shifters draw no static current, and the leakage is counted device by device.
     - The powerdown_current row at fast_hot with VDDD at 1.08 and 1.32 V; the bench prints
       each branch.
   * - R6
     - Precharge to VCM leaves C1 and C2 off their operating points, and the biquad needs 7 ms
       at 80 Hz to recover.
     - serious
     - The plan's fix, BOOST raising every core tail 16 times with SETTLE_FAST before it
       falls, was built and taken out again: its release dipped VO by 50 mV and left the
       wake-up at 11.8 ms at tt (see the failure log). The followers' offsets are a few
       millivolts, so they now start from the precharge at normal current, and BOOST raises
       only the buffer's output stage to charge C1 and C2. READY still follows the settled
       output.
     - The wakeup row at every corner and over 8 mismatch samples at slow_cold, with READY's
       time printed beside it. The run with the input 20 mV off VCM is later work.
   * - R7
     - VDDA switched off with EN high restarts without a precharge.
     - minor
     - EN must be low whenever VDDA is off.
     - The interface table of the datasheet. The supply-ramp run is later work.
   * - R8
     - In boost with the precharge load the buffer's output pole moves in, not out.
     - minor
     - The margin is shown in all three states. In boost the nulling resistor also formed a
       local loop that made the buffer oscillate with a bare VCM pin (see the failure log), so
       BST now switches a smaller resistor across it.
     - The stability rows (normal, charge, release) at every corner, each taken at every 0 dB
       crossing of the loop gain with the VCM pin bare and with 5 pF.
   * - R9
     - The CPU time of the long benches was under-estimated.
     - minor
     - Faults aim at short benches.
     - Each bench's analysis time is printed by CI.
   * - R10
     - The ADC's 1 pF samples the follower's wideband noise, about n kT/C.
     - minor
     - The datasheet states it.
     - The datasheet.
