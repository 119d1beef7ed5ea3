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

Review of the macro as first built
----------------------------------

The landed macro was then run at the crossings of the specification's ranges, with the input
off VCM and into a resetting sampler, and its revised plan was read once more for faults
between its parts. Every repair below is in the design, and the figures that cover it are
named with their run. Unless another run is named, they are from ``signoff sim`` runs of the
bench named, on the commit given in doc/corners.rst or in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ff, 1.08 V, 70 C with wcs passives the cutoff was 74.1 Hz, and the spread over
       process, supply and temperature was 1.55 to 1. The tree's tail diode and the tails
       were different devices, fed through an NMOS leg, and gate current at ff and 70 C
       pulled the reference nodes.
     - serious
     - Each tail is four units (W = 2 um, L = 20 um) of the device that the bias mirror's
       diode is built from, on the diode's own line, with no NMOS leg between. The plates
       were resized so the spread sits inside 80 to 120 Hz. A fifth corner, fast_hot_wcs,
       is locked.
     - The cutoff, cutoff_crossings and cutoff_mismatch rows on the extracted core. The
       bias bench prints the tail over IBIAS at each corner. doc/corners.rst keeps the
       budget beside the measured spread.
   * - R12
     - With the input 20 mV off VCM the output needed 9.2 to 9.6 ms to settle, and READY
       rose at 8.4 ms, before it had.
     - serious
     - See R18 and R19.
     - The wakeup, wakeup_offset and READY margin rows.
   * - R13
     - ``make setup`` installed into the system Python, which a stock Debian refuses.
     - minor
     - ``make`` builds a virtual environment under build/ and every target and post script
       uses it.
     - .ci/run on a clean clone with an empty HOME.
   * - R14
     - VCM is VDDA/3, so OUT follows a third of the supply ripple. The stretch row reads
       about 10 dB.
     - minor
     - The psrr bench also prints the rejection of OUT against VCM. It is only about 12 dB,
       because the front end refers IN to VCM and the filter delays the ripple on its way
       to OUT, so OUT and VCM no longer move together at 50 Hz. A supply-independent VCM
       remains later work, and psrr_50hz stays on the pending list.
     - The psrr bench (psrr_50hz_db and psrr_vcm_50hz_db) and the datasheet.
   * - R15
     - The stop band flattens near -46 dB above 2 kHz, and 1 kHz sits in a notch.
     - minor
     - None needed for the rows. The ac bench prints the highest gain from 1 to 10 kHz.
     - The ac bench's stopband_peak_db and the datasheet's frequency response.
   * - R16
     - A sampler that resets its 1 pF to VSS is recharged by the follower's pull-up alone.
     - minor
     - The datasheet gives the acquisition time that such a sampler needs.
     - ``make sampler`` (benches/sampler.sp, error at the sampling instant against the
       acquisition time), recorded in the datasheet.
   * - R17
     - The highest cutoff (ss, 1.32 V) and the worst THD (ff, 0 C, wcs) lay at no locked
       corner.
     - serious
     - Two locked rows hold the crossings.
     - cutoff_crossings and thd_crossings, on the extracted core. ``make crossings`` runs
       each block's shortest bench at the other crossings (doc/corners.rst).
   * - R18
     - The wake-up budget still counted the core boost that had been removed, and at 80 Hz
       the off-VCM wake-up would reach 10 to 11 ms.
     - serious
     - A gated copy of IN (precharge_buffer, on only in CHARGE) drives VA and VO through the
       precharge gates, so C1 starts at the input's own level and never at VCM, which the
       front end follows. VB's gate stays open in CHARGE, so XC2 brings C2 to the core's own
       offset, because the followers' offsets at fast_hot_wcs (13 mV from VO to VB) would
       otherwise need 8 ms to recover. SETTLE is 202 cycles, so READY rose 8.69 ms after EN
       (9.67 ms since CHARGE grew to 80 cycles for the filtered reference).
     - The wakeup row at five corners, wakeup_mismatch at slow_cold and fast_hot_wcs, and
       the wake-up with the input 20 mV above and below VCM.
   * - R19
     - No row saw R12's failing case, so a build that failed it landed green.
     - serious
     - Own rows hold the wake-up with the input 20 mV above and below VCM (at most 10 ms at
       slow_cold and fast_hot_wcs) and READY's time minus the settling time (at least zero
       in every wake-up run, samples included).
     - Those rows in signoff/fusedlowpass.toml.
   * - R20
     - The spread allowance was spent before the slope factor was counted: 5.5 % of IBIAS
       lost to the bench mirror's gate current, 5 % more in the tree, and about 1.3 % of
       mismatch per sigma.
     - serious
     - No NMOS leg between IBIAS and the tails, 800 um2 of gate on the tail line, and a
       bench mirror of W/L 1/50 devices whose own gate current is 0.9 % of IBIAS at ff and
       70 C. The mismatch budget is 1.0 % per sigma.
     - The cutoff rows and doc/corners.rst.
   * - R21
     - Probes of devices inside a drawn cell void the run once the cell is extracted.
     - serious
     - The bias and thd benches take their figures from port currents and node voltages
       (0 V sources in the supply lead and the IBIAS pin, pins held at 0.4 V, a small step
       for the slope factor, the ceiling from the tree's cascode current). The model's fit
       reads only the current in the 0 V sources that hold O and X, and node voltages.
     - The thd, bias, noise and model benches run on the extracted core in CI.

Review of the signed-off macro
------------------------------

The signed-off macro (commit dc1406e) was run outside CI with ripple on both supplies, at a
crossing with mismatch, with EN dropped for one clock, with IBIAS off nominal, a supply drop
and an input overload, and its noise shares were read. The figures of the fixes are from the
CI run that the README's results table names, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - VCM was VSS + VDDG/3 and IN follows VCM, so 50 Hz on VDDA reached OUT at 9.8 dB, and
       10 mV of 50 Hz on VSS put 3.2 mV on OUT against VSS.
     - serious
     - The divider taps its own switched supply VDDR, and a pseudo-resistor of about 0.2 TOhm
       into 14 pF filters it below 0.2 Hz into REF, which the buffer follows. The buffer's pair
       is thick oxide with its wells on TAIL, so no gate current and no supply coupling
       reaches REF.
     - The psrr_50hz row and the own row vss_rejection_50hz (vss_ripple bench), at least 40 dB
       at every corner.
   * - R23
     - The noise rows integrated to 236.6 Hz and the model's noise to 223.4 Hz.
     - serious
     - Every .noise runs on a linear grid from 0.5 to 250 Hz.
     - The noise bench and the model bench print the band's ends, and the model bench fails
       unless they are 0.5 and 250 Hz.
   * - R24
     - Two of 20 mismatch samples at ss, 1.32 V, 0 C, bcs found no operating point.
     - serious
     - ngspice's default gmin of 1e-12 S across every junction is large beside the nanoamp
       network, and its stepping drove the divider out of rhigh's range. The configuration
       sets gmin to 1e-15 S, a tighter solution (doc/failures.rst).
     - The own row cutoff_mismatch_crossing, 20 samples at slow_hot with 1.32 V and 0 C.
   * - R25
     - The core made less than half of the output noise; the bias tree 25 % and the divider
       7.2 uVrms.
     - serious for the dynamic-range goal
     - The divider's noise is filtered with REF, the buffer's tail is doubled and its mirror
       enlarged. VCM's noise at OUT and the bias line's share are still above their budgets,
       after three recorded attempts each (doc/failures.rst).
     - Open: the stretch rows vcm_noise, bias_line_share and dynamic_range_target, listed in
       signoff/pending with their best figures.
   * - R26
     - EN low for one clock in SETTLE put VCM at -62 mV as VDDG collapsed.
     - minor
     - The VDDG pull-down has 10 MOhm in series and VDDG 20 pF, and the precharge clamp 1 MOhm,
       so the rail and the capacitors empty in about 0.1 and 0.5 ms.
     - The enable_drop bench and its own rows at slow_cold and fast_hot_wcs: no pin below
       -10 mV or above VDDA + 10 mV, wake-up from the second edge at most 10 ms, READY after it.
       The rows hold IBIAS, IN, OUT and VCM. The control pins are not held to them: the bench
       prints their extremes too, -29.9 mV and VDDA + 33.5 mV at slow_cold, which are the
       kit's sg13g2_buf_1 overshooting its own rail for a few nanoseconds on each of its edges,
       in every wake-up and not only after the drop, and which forward-bias no junction.
   * - R27
     - The thd bench printed XC2's peak under three names.
     - minor
     - XIN's and XC2's outputs carry C2's current and XOUT's C1's, each read from its own
       output node. XREP's output holds no capacitor, so its peak is read from its own input
       error, scaled by XC2's.
     - The thd bench.
   * - R28
     - The model's passband gain was 0.9997 against the transistors' 0.9961.
     - minor
     - The model carries each transconductor's output conductance, fitted from dc sweeps of
       its ports.
     - The own row model_gain_agreement, at most 0.05 dB at every corner.
   * - R29
     - The cutoff follows IBIAS as about I to the 0.85, and at fast_hot_wcs with IBIAS 20 % low
       it is under 80 Hz.
     - minor
     - The datasheet gives the IBIAS tolerance over which the cutoff holds at every corner.
     - ``make ibias-tolerance``, outside CI.
   * - R30
     - No run had VDDA drop and return with VDDD up and the sequencer in ON.
     - minor
     - The datasheet gives OUT's error and its recovery.
     - ``make supply-drop``, outside CI.
   * - R31
     - Recovery from an input overload is slew-limited.
     - minor
     - The datasheet gives the recovery time at the corners that bound it.
     - ``make overload``, outside CI.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A filtered REF charged through the divider alone was 12 mV short at RELEASE, and
       thin-oxide gate current through a large resistance would shift it by millivolts.
     - serious
     - The bypass shorts the pseudo-resistor in CHARGE and power-down, the divider's
       Thevenin resistance is 12 MOhm at tt, CHARGE is 80 cycles, and every device on REF is
       thick oxide. REF's budget of 0.3 mV is split into 0.1 mV for its charge and 0.2 mV for
       its leakage offset.
     - The own rows ref_release (wake-up bench, REF at RELEASE against DIV in the ON state's
       DC solve) and ref_leakage_offset (reference bench), at every corner. The wake-up rows
       take OUT's target from a DC solve of the ON state. Outside CI, ``make wakeup-long``
       carries the wake-up on to 2 s at slow_cold and fast_hot: OUT stays within 1 mV of the
       ON state from READY to 2 s, 0.32 mV off at most at the end (datasheet).
   * - R33
     - A level referred to VSS spreads twice the window.
     - serious
     - VCM stays a ratio of the supply.
     - The reference bench prints VCM at every corner, and the thd rows hold at slow_cold. The
       crossings and 3 sigma of mismatch were not run for VCM.
   * - R34
     - FC high in power-down would leak through a VDDA gate, and code 0 would starve the core.
     - serious
     - Open: the programmable cutoff latches FC in the sequencer and decodes 0, 6 and 7 to
       code 2.
     - Open: the power-down row with FC at 010 and 111, and the sequencer bench at every code.
   * - R35
     - Whole-unit capacitor counts put fusedlowpass4's cutoff 7.5 % low.
     - serious
     - Open: the fourth-order variant counts in half plates.
     - Open: fusedlowpass4's cutoff rows.
   * - R36
     - The low-Q section sets fusedlowpass4's THD.
     - serious
     - Open: that section's transconductors get a wider linear range.
     - Open: fusedlowpass4's THD rows.
   * - R37
     - Units of IBIAS / 2 cannot centre the 50 Hz code.
     - serious
     - Open: units of IBIAS / 16 or finer in bias_reference.
     - Open: the cutoff rows at every code.
   * - R38
     - Code units on the tail line bring its gate current back.
     - minor
     - Open: small units or PMOS-side switches, at most 1 % of the line's current.
     - Open: the bias bench's gate-current figure and the cutoff rows at fast_hot_wcs.
   * - R39
     - The macro's area budget did not close.
     - minor
     - Open: 0.55 mm2 for the macro with the budget split of the plan.
     - Open: each leaf's area against its budget and the drawn macro's outline.
   * - R40
     - The CI baseline came from a loaded machine, and the wake-up's runs took half of CI.
     - minor
     - The wake-up benches run on a clock without breakpoints, with a 12 ms record whose
       target comes from a DC solve of the ON state, about five times fewer time points.
     - CI's printed bench times and their total.

Review of the new reference
---------------------------

The macro with its filtered reference was run through CI on commit 11ab1b2, and its weakest
supply rejection was traced by hand: the psrr deck of that run at slow_cold, run again with
the nodes inside the macro printed and, in turn, the fixed line's sink and the bench's IBIAS
sink replaced by ideal current sources (those edits are not committed). Every run there had
the drawn cells extracted and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The supply rejection at slow_cold is 45.7 dB against the 50 dB it was designed for.
       VCM moves by -64.7 dB there, but OUT moves by -46.3 dB against the core's output: the
       IBIAS pin sits 0.23 V above VSS at ss, 1.08 V and 0 C, below the two stacked PMOS
       diodes of the bias tree, so the bench's cascoded NMOS sink, which stands in for the
       chip's reference, leaves saturation (0.03 V across its cascode). Its current then
       follows the supply, and the fixed line and the follower's current source follow it.
       With an ideal IBIAS sink the rejection is 72.8 dB at slow_cold.
     - minor: the 40 dB row is met at every corner.
     - The cascode diode on the pin and its copy are 14 um by 0.7 um (W/L 20), so their Vsg
       is small and the pin sits 0.37 V above VSS at slow_cold and 1.08 V. The datasheet gives the
       pin's range and the sink it needs.
     - The ibias_sink_headroom row (the bias bench's sink headroom, at least 0 mV at every
       corner and both supply ends) and the psrr_50hz row.
   * - R42
     - The supply-drop record stepped by up to 100 us, more than half a clock period, so the
       co-simulated sequencer missed clock edges; a 2 s wake-up record made that way stayed in
       CHARGE and READY never rose.
     - serious, for the records outside CI
     - Both long records step by at most 14 us, and the supply-drop record was made again.
     - make supply-drop and make wakeup-long, whose tables name their runs.

Review of the thin-oxide reference
----------------------------------

The reference of commit 7a9ad8a broke the specification's device set, and the plan's review of
the step that replaces it found R48 to R51 by reading. Each fix below was then built and run
with ``signoff sim`` at the five locked corners (schematic buffer, drawn cells extracted), and
``doc/failures.rst`` keeps the attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - The mid-rail buffer held REF with three sg13_hv_nmos and two sg13_hv_pmos, outside the
       specification's device set. Swapped for sg13_lv, its pair leaked 201 pA from REF at
       fast_hot, and REF sat 183 mV off DIV.
     - serious
     - An NMOS pair wide for its length, whose Vgs stays near 0.1 V at ff and 70 C, with
       cascodes that hold its drains near REF, and a servoed pseudo-resistor of short units.
       Every MOS of the cells is sg13_lv.
     - The device-set unit test (tools/device_set.py, failing on a thick-oxide case in
       tests/cases), and the psrr_50hz and vss_rejection_50hz rows at every corner.
   * - R44
     - REF fell about 0.1 mV when BOOST dropped, 0.98 ms after RELEASE, where no row looked.
     - minor
     - The pair's gate is 20 um2, not 800 um2, so the boost's edge couples far less into REF,
       and the boost adds whole units of the output stage, so X keeps its level when it ends.
     - The ref_ready and ref_end rows, REF within 0.3 mV of DIV's ON-state value at READY and
       at the record's end, beside ref_release.
   * - R45
     - The pseudo-resistor rectified 50 mV of 50 Hz on VDDA into a 2.2 mV shift of OUT in 6 s at
       slow_cold, heading for about 2.9 mV.
     - minor
     - Measured on the new reference, whose time constant is 0.07 to 0.11 s, with the final
       shift fitted from means over each period: 2.73 mV at slow_cold. A capacitor that slows the
       servo met the 1 mV aim but broke the wake-up, so the aim stays open.
     - make ripple-record, its figures in the datasheet; signoff/pending.
   * - R46
     - READY came 9.64 to 9.67 ms after EN, leaving 3.5% of the 10 ms for the clock.
     - minor
     - CHARGE of 120 cycles and SETTLE of 150: READY 302 cycles after the sequence starts,
       9.3 ms after EN.
     - The sequencer bench's dwell checks, the ready_margin rows, and the datasheet's clock
       tolerance.
   * - R47
     - No supply rejection away from 50 Hz was given (34.3 dB at 1 Hz and 47.6 dB at 1 kHz at
       tt on commit 7a9ad8a).
     - minor
     - A committed deck sweeps VDDA's rejection from 1 Hz to 1 MHz at the five corners.
     - make psrr-sweep and doc/plots/psrr_sweep.png.
   * - R48
     - A gate on REF small enough for the leakage adds too much flicker at OUT, and the dynamic
       range stretch is lost near 31 uVrms of output noise at slow_cold.
     - serious
     - The gate is sized from the noise (20 um2 a side), and its leakage is cut by its low Vgs
       and by the cascodes rather than by its area.
     - The noise rows, VCM's noise printed by the noise bench, and the dynamic range stretch at
       every corner (model).
   * - R49
     - The capacitance per picoamp ignored the spread of R and C over the corners.
     - serious
     - The pseudo-resistor's conductance is servoed to 0.35 to 0.57 nS over the corners, and the
       offset is measured at each corner, not sized from one.
     - The ref_leakage_offset row (within 0.2 mV at every corner) and the supply-rejection rows.
   * - R50
     - A large REF capacitor cannot charge within CHARGE, and READY must stay within 9.5 ms.
     - serious
     - 36 pF on REF through a divider of 8.1 MOhm, every filtered node bypassed in CHARGE, and
       CHARGE of 120 cycles.
     - The ref_release row and the wake-up and ready_margin rows.
   * - R51
     - A pseudo-resistor without a servo spans three decades over the corners.
     - serious
     - The servo stays, with its replica's drain lifted by a follower so that the replica is
       saturated at ff and 70 C, where a diode-connected replica sat at 5 mV of Vds.
     - The reference bench's conductance at every corner and the ref_leakage_offset row.

