Cutoff over corners
===================

The cutoff is w0 = Gm / sqrt(C1 C2), and each transconductor's Gm is close to its tail current
over 4 n UT. IBIAS is PTAT, so the tail current over UT stays put over temperature, and what is
left to move the cutoff is the capacitors, the slope factor n, and how exactly each tail copies
IBIAS. We keep the last of these small by building every ratio from IBIAS to a tail out of
one PMOS unit device, with nothing else in between.

Bias chain
----------

The unit is an sg13_lv PMOS of W = 2 um, L = 20 um and one finger (40 um2, W/L 1/10). The
kit's MOS mismatch parameters give it 0.35 mV of threshold sigma.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Stage
     - Devices
     - Current
   * - bench IBIAS mirror
     - NMOS W/L 1/50, 2 um by 100 um, cascodes 1.4 um by 70 um
     - IBIAS, 10 nA at 27 C, PTAT
   * - bias_mirror diode
     - two units, gate and drain on VTAIL, fed through the tree's cascode diode
     - IBIAS
   * - core tail, one per transconductor
     - four units on VTAIL
     - 2 x IBIAS
   * - bias_mirror copy
     - two units, cascoded so that its drain sits at VTAIL
     - IBIAS, into the tree's NMOS reference
   * - VPFIX diode
     - 6.3 um by 63 um, fed by the NMOS reference's 1:1 copy
     - IBIAS, for the mid-rail buffer and the output follower

Only the diode, the copy and the sixteen tail units hang on VTAIL, 800 um2 of gate in all.
At ff and 70 C a unit at 5 nA leaks about 5 pA into its gate, so the diode loses about 1 % of
IBIAS to the line. The buffer's and follower's 2300 um2 of gate sit on VPFIX instead, which
is not in the path to the tails. The bench's mirror loses 0.9 % of IBIAS to its own gates at
ff and 70 C, because its devices run at W/L 1/50 and Vgs near 0.13 V, where gate current is
small.

Spread budget
-------------

The systematic part of the spread comes from the capacitors and three figures of the bias
bench. Cutoffs scale with 1/C, with Gm over n, with the tail over IBIAS, and with the mean of
1 and the output sink ratio, since the sink carries half of the transconductor's output
current. The bias bench figures are from ``signoff sim signoff/fusedlowpass.toml bias`` at all
five corners with VDDG at 1.08 and 1.32 V, on the schematic at commit d43c903.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Range
     - Cutoff, highest over lowest
   * - capacitors
     - cap_cmim at plus and minus 10 % (cap bcs and wcs)
     - 1.222
   * - slope factor
     - 1.451 (fast_hot) to 1.484 (slow_hot)
     - 1.022
   * - tail over IBIAS (gate current, bench mirror, supply)
     - 1.982 (slow_cold, 1.08 V) to 2.002 (slow_hot, 1.32 V)
     - 1.010
   * - output sink ratio
     - 0.964 (fast_hot) to 1.005 (slow_hot)
     - 1.021
   * - all of them
     -
     - 1.288

Mismatch is taken from the kit's MOS mismatch parameters (threshold 3.9 mV um for sg13_lv
NMOS and 2.2 mV um for PMOS). Their current-factor terms are below 0.05 % at these areas and
are left out. A threshold step moves a current by gm/I times the step, and gm UT / I is 0.57
for the bench's NMOS and 0.70 for the PMOS unit (operating point of one device at ff and
70 C, UT = 29.6 mV).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Source
     - Threshold sigma
     - Cutoff sigma
   * - bench mirror, 200 um2 diode against 200 um2 copy
     - 0.39 mV
     - 0.75 %
   * - bias_mirror diode, two units, shared by every tail
     - 0.25 mV
     - 0.58 %
   * - tails, four units each, averaged over four transconductors
     - 0.17 mV each
     - 0.21 %
   * - output sinks, 392 um2 NMOS stacks, averaged over four
     - 0.28 mV each
     - 0.13 %
   * - capacitors, 1 % um over a 16400 um2 plate
     -
     - under 0.01 %
   * - all of them, root sum of squares
     -
     - 1.0 %

So the corners alone spread the cutoff 1.29 to 1, and plus and minus two sigma of mismatch,
which is about what 20 samples reach, brings it to 1.34 against the 1.5 to 1 of the window.

Measured spread
---------------

The capacitor plates (twelve of 128.1 um by 128.1 um for C1 = 295 pF, six for C2 = 148 pF)
were set to put the lowest and highest figures about equally far inside 80 to 120 Hz. Every
figure below is from the schematic, run by
``signoff sim signoff/fusedlowpass.toml ac bias --samples 20`` at commit d43c903 (ac bench).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Cutoff
     - 20 samples, lowest
     - 20 samples, highest
   * - tt
     - 100.00 Hz
     -
     -
   * - slow_cold
     - 90.93 Hz
     - 89.23 Hz
     - 92.61 Hz
   * - fast_hot
     - 107.00 Hz
     - 105.34 Hz
     - 108.59 Hz
   * - slow_hot
     - 110.88 Hz
     - 109.22 Hz
     - 112.67 Hz
   * - fast_hot_wcs
     - 86.77 Hz
     - 85.42 Hz
     - 88.09 Hz
   * - slow_hot, 1.08 V, 0 C
     - 111.64 Hz
     -
     -
   * - slow_hot, 1.32 V, 0 C
     - 112.72 Hz
     -
     -
   * - slow_hot, 1.32 V, 70 C
     - 111.41 Hz
     -
     -
   * - fast_hot_wcs, 1.08 V, 0 C
     - 89.12 Hz
     -
     -
   * - fast_hot_wcs, 1.32 V, 0 C
     - 89.53 Hz
     -
     -
   * - fast_hot_wcs, 1.32 V, 70 C
     - 87.20 Hz
     -
     -

The corners spread 86.77 to 112.72 Hz, 1.30 to 1, against the budget's 1.29. The lowest
figure of all is 85.42 Hz (fast_hot_wcs, sample 17) and the highest 112.72 Hz (slow_hot at
1.32 V and 0 C), 6.8 % and 6.5 % inside the limits. The samples' sigma is 0.82 to 1.03 % of
the cutoff at their corner, in line with the budget's 1.0 %. Mismatch is not run at the
crossings, so slow_hot at 1.32 V and 0 C with a high sample would sit near 114.5 Hz.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges that
no locked corner holds, by ``make crossings`` on commit ad40da3, with the drawn cells
extracted and everything else from the schematic. The corners are defined in
``records/records.toml``. fast_hot_wcs itself (ff, 1.08 V, 70 C, wcs) is a locked corner and is
not repeated here. The ac and thd benches also ran at both ends of supply and temperature
where a locked row sweeps them, and the table gives the figure at the corner's own point.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 12 11 11

   * - Crossing
     - Cutoff (Hz)
     - THD (%)
     - Wake-up (ms)
     - READY margin (ms)
     - Buffer margin, least (deg)
     - Tail over IBIAS
     - Power-down (nA)
   * - ss, 1.32 V, 0 C
     - 101.72
     - 0.354
     - 5.67
     - 3.02
     - 81.7
     - 2.000
     - 0.13
   * - ff, 1.08 V, 0 C
     - 98.80
     - 0.447
     - 4.80
     - 3.89
     - 80.9
     - 1.984
     - 0.28
   * - ff, 1.08 V, 0 C, wcs
     - 89.67
     - 0.583
     - 4.98
     - 3.71
     - 89.0
     - 1.984
     - 0.28
   * - ss, 1.32 V, 0 C, bcs
     - 113.31
     - 0.257
     - 5.36
     - 3.33
     - 72.8
     - 2.000
     - 0.13
   * - ss, 1.32 V, 70 C, bcs
     - 112.02
     - 0.164
     - 5.31
     - 3.38
     - 67.0
     - 2.002
     - 0.15

The buffer margin is the least of the mid-rail buffer's three states and the precharge
buffer's own. The offset bench gave the core output within 5.8 mV of VCM at every crossing, and
the bias bench held both sink ratios within 0.973 to 1.005. Every block worked at every
crossing. The bias bench's own operating point at ss, 1.32 V, 70 C failed to converge from
zero and fell back to a false state, so its figure there is from a rerun with node sets on
commit 90ebe62 (see the failure log). The highest cutoff of all the runs, 113.31 Hz, is at
ss, 1.32 V, 0 C with bcs passives, which the locked row cutoff_crossings also holds.
