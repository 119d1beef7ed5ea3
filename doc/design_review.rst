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
       otherwise need 8 ms to recover. SETTLE is 202 cycles, so READY rises 8.69 ms after EN.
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
