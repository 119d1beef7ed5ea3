Behavioural model
=================

``model/fusedlowpass.va`` is a Verilog-A model of the filter for OpenVAF. It is written as
the core is wired in ``cells/biquad_core.spice``: four source-coupled followers, each a tanh
transconductor, with C1 from VO to ground, C2 from VA to VB, and the output follower after VO.
We use it where the transistors are too slow, for the amplitude sweep behind the dynamic
range and for long input records. Every parameter is fitted at the corner from block runs of
the transistor cells, so the model of slow_cold is a different instance from that of tt.

Equations
---------

Each follower puts

    I_O = Gm V_L tanh((V_P - V_O - V_os) / V_L) - G_O (V_O - V_Q)

into its output O, and

    I_X = -Gm V_L tanh((V_P - V_O - V_os) / V_L) - G_X (V_X - V_Q)

into X. Gm V_L is the most that it can deliver, half of its tail. G_O and G_X are the output
conductances of the two ports about V_Q, the level at which the follower was fitted (the
core's output level at the corner). Since O is also the gate of the follower's second pair,
G_O sets the follower's DC gain with O unloaded, Gm / (Gm + G_O), which is 0.998 at tt. The
core's followers are wired as follows.

.. list-table::
   :header-rows: 1

   * - Follower
     - P
     - O
     - X
     - Carries
   * - XIN
     - IN
     - VA
     - VC
     - C2's current
   * - XREP
     - VO
     - VC
     - VSS
     - the complement of XIN, so VC sits one Gm drop under VO
   * - XC2
     - VC
     - VB
     - VSS
     - C2's current back out of VB, which puts VB on VO
   * - XOUT
     - VA
     - VO
     - VSS
     - C1's current

With equal Gm and no output conductance this gives
H(s) = 1 / (s^2 C1 C2 / Gm^2 + s C1 / Gm + 1), so the model has the transistors'
w0 = Gm / sqrt(C1 C2) and Q = sqrt(C2 / C1), and its distortion comes from the tanh of XOUT,
which carries C1's current. The output conductances of XIN and XOUT take the core's DC gain to
(Gm / (Gm + G_O))^2, which is -0.035 dB at tt. Those of XREP and XC2, and G_X of XIN, keep VB
from copying VO exactly, which lowers the cutoff by 0.1 to 0.2% each. Together they move the
model's cutoff about 0.5% down (a small-signal solution of the node equations with the
parameters of the tt run, not kept). The output follower gives

    V(OUT) = V_ref + offset + gain (V(VO) - V_ref)

as a Norton source of 1 uS, so its noise can be written as a current. Each follower has a white
and a flicker noise current at O (``white_noise`` and ``flicker_noise``, S = S_w (1 + f_c / f)),
and XIN has an independent one of its own at X, since the devices that set the current at X
are not those at O. The X outputs of the other three go to VSS, where their noise does not
count. The front end refers its output to VCM, so VCM's own noise rides on IN. The model
puts it in series with IN ahead of XIN as a voltage noise: white, flicker, and the thermal noise
that REF's filter passes through its pole, S = S_w (1 + f_c / f + k / (1 + (f / f_p)^2)). The pole
lies near 2 Hz (the pseudo-resistor's 0.35 to 0.57 nS into 36 pF), inside the band, so the model
makes that part as a white current into an internal node of 1 S and 1 / (2 pi f_p) F. The
model is continuous in time and uses no ``cross``, ``timer``, ``transition``,
``idtmod`` or ``absdelay``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Fitted from
   * - gm
     - S
     - small-signal transconductance of one follower
     - transconductor dc sweep
   * - linear_range
     - V
     - V_L of the tanh
     - transconductor dc sweep
   * - input_offset
     - V
     - V_os, the drive at which O carries no current
     - transconductor dc sweep
   * - conductance_o
     - S
     - G_O, output conductance at O
     - transconductor dc sweep of P and O together
   * - conductance_x
     - S
     - G_X, output conductance at X
     - transconductor dc sweep of X
   * - port_level
     - V
     - V_Q, the ports' level in the fit
     - the macro's operating point
   * - noise_o_white, noise_o_corner
     - A2/Hz, Hz
     - noise current at O and its flicker corner
     - transconductor .noise at O
   * - noise_x_white, noise_x_corner
     - A2/Hz, Hz
     - noise current at X and its flicker corner
     - transconductor .noise at X
   * - c1, c2
     - F
     - C1 and C2 at the corner
     - ac run of the core's plates
   * - follower_offset, follower_gain, follower_reference
     - V, 1, V
     - the follower's shift at V_ref, its gain, and V_ref
     - follower dc sweep
   * - follower_noise_white, follower_noise_corner
     - V2/Hz, Hz
     - the follower's output noise and its flicker corner
     - follower .noise
   * - reference_noise_white, reference_noise_corner, reference_noise_filtered, reference_noise_pole
     - V2/Hz, Hz, 1, Hz
     - VCM's noise, in series with IN: its white level, its flicker corner, and the thermal noise
       that REF's filter passes through its pole, as a multiple of the white level below the pole
       and the pole's frequency (a white current into 1 S and 1 / (2 pi pole) F inside the model)
     - the transistor macro's .noise of VCM
   * - follower_conductance
     - S
     - conductance of the Norton source (default 1 uS)
     - not fitted

Fit
---

``python/fusedlowpass_model/fit.py`` fits the parameters from these block runs, which the model
bench makes at the corner through signoff's header and netlist, with scp_transconductor and
bias_mirror extracted from their drawn layout. Each block takes its tail or source current
from the real bias tree (``cells/bias_tree.spice``) fed by the bench's IBIAS mirror
(``benches/common/ibias.inc``), and sits at the level of the core's output, which the
macro's own operating point gives at the same corner (0.403 V at tt, model bench on commit
ee0081f). Only port currents and
node voltages are read, never a device inside a drawn cell.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Fit
   * - transconductor
     - one scp_transconductor, O and X held by 0 V sources, P stepped 0.15 V either way from O
       in 5 mV steps; P and O stepped together at zero drive, and then X alone, 50 mV either
       way from the level in 10 mV steps; then .noise of the current in each holding source,
       turned into a voltage by a CCVS
     - a least-squares tanh where the current stays within 75% of its limit; a straight line
       through each port's current against its voltage, whose slope is -G_O or -G_X; white
       plus flicker, by least squares on the relative error
   * - follower
     - output_follower into 1 pF, IN swept 0.1 V either way; then .noise of OUT
     - a straight line, read at V_ref; white plus flicker
   * - VCM noise
     - the whole transistor macro in the ON state, as in the ac bench; .noise of VCM
     - white, flicker and one pole, by least squares on the relative error at each of 241 poles
       from 0.01 Hz to 1 kHz, leaving out any term that a fit weights below zero, and keeping the
       pole that fits best
   * - capacitors
     - the XCA plates of biquad_core on one source and the XCB plates on another, ac at 50, 125
       and 200 Hz, with the corner's cap_cmim model
     - C = -Im(I) / (2 pi f), which must agree at the three frequencies within 1%

Every .noise of the block runs, and the model's own, uses one linear grid of 250
points from 0.5 to 250 Hz, so that its first and last points are the band's ends. A decade
grid from 0.5 Hz never lands on 250 Hz (``dec 20`` stops at 223.4 Hz, ``dec 40`` at 236.6 Hz).
At tt the model's output noise over this grid is within 0.001% of that over 5000 points.

The fit fails, and the bench with it, when a run is missing or garbled, when the current at X
is not the complement of that at O, when the sweep does not reach the limit at both ends, when
a port's current does not fall as its voltage rises, when a noise spectrum has no point at
0.5 Hz or at 250 Hz, or when the curve or the spectrum departs from its assumed shape (2% of
the limit for the tanh, 15% in power for the noise, 1% of the swing for the follower's line,
5% of the swing for a port's current). The capacitors are grouped by
instance name rather than by the nodes they sit on, so the model keeps the designed C1 and C2
when a wiring slip moves a plate. That is what the planted fault
``tests/faults/c2_plates_on_ground.patch`` relies on.

The fitted limit Gm V_L comes out 8 to 12% above the current at the ends of the sweep over the
locked corners (model bench on commit ee0081f, drawn cells extracted), since
the quad's current falls short of a tanh once its devices carry most of the tail. The fit
checks that the ratio stays within 0.85 to 1.3.

Output conductance
~~~~~~~~~~~~~~~~~~

Holding P and stepping O alone would give Gm + G_O, and G_O would then be the difference of
two slopes near 130 nS that differ by 0.2%. So the bench steps P and O together on one source
(VLEVEL), which keeps the drive at zero, and the slope of O's current against V(O) is -G_O by
itself. X stays held at the level meanwhile. In the tt run, for example, O's current falls
from 108.1 to 81.3 pA as P and O go from 0.353 to 0.453 V, which gives G_O = 266 pS. The X port
is stepped alone with P and O held, and its current gives G_X = 281 pS. O's current did not
move with V(X) by more than the sweep's scatter of about 0.1 pA (0.2 to 0.6 V, in a run of the
same deck made while the bench was written, not kept), so the model has no term between the
two ports. A straight line holds both sweeps within 1.3% of the current's swing at tt.

Model bench
-----------

The model bench (``python/fusedlowpass_model/bench.py``, a command bench of
``signoff/fusedlowpass.toml``) runs, in one go at the corner:

1. the transistor macro's ac, the circuit of ``benches/ac.sp``, for the transistors' cutoff,
   their gain at 20 Hz and the core's operating level;
2. the three block runs and the fit;
3. OpenVAF on ``model/fusedlowpass.va``, into the run folder;
4. the model's ac and .noise (the same circuit, with the front end's 100 kOhm and 1 pF on
   OUT), and a transient at 20 Hz for each input of 50, 70, 100, 140, 200,
   280 and 400 mVrms, 150 ms long, with THD read by ``fusedlowpass_measure.thd`` over the two
   whole periods from 50 ms.

The output amplitude at 1% THD is interpolated between the two amplitudes that bracket it, on
log scales (``fusedlowpass_measure.dynamic_range``). Its main figures are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - cutoff_error_percent
     - \|model cutoff - transistor cutoff\| over the transistor cutoff
     - at most 5
   * - gain_error_20hz_db
     - \|model gain - transistor gain\| at 20 Hz, OUT over IN (own row model_gain_agreement)
     - at most 0.05 dB
   * - dynamic_range_db
     - output rms amplitude at 1% THD over the model's output noise, 0.5 to 250 Hz
     - at least 62, stretch 70
   * - model_cutoff_hz, transistor_cutoff_hz
     - -3 dB cutoffs, gain of OUT over IN
     -
   * - model_gain_20hz_db, transistor_gain_20hz_db
     - the two gains at 20 Hz, read from the ac runs' 40 points a decade
     -
   * - thd_1percent_output_mvrms, model_noise_uvrms
     - the two parts of the dynamic range
     -
   * - noise_band_low_hz, noise_band_high_hz
     - the first and last points of the model's noise grid, which must be 0.5 and 250 Hz
     -
   * - gm_ns, linear_range_mv, output_limit_na, input_offset_mv, conductance_o_ps,
       conductance_x_ps, c1_pf, c2_pf, follower_*, noise_*
     - the fitted parameters
     -
   * - transconductor_dc_gain
     - Gm / (Gm + G_O)
     -
   * - model_thd_NNmv_percent
     - the model's THD at each input amplitude of the sweep
     -

It prints its CPU time, its own and its simulations', in the form of ngspice's ``rusage``, so
``tools/bench_time.py`` counts it. With both versions run side by side at each corner
(``signoff sim``, commits 96ce28b and 630b438) the bench took 64.6 s over the five corners
before the output conductances and 33.5 s after, 5.2 to 8.5 s at a corner. The linear noise
grids and the two port sweeps add 1.5 to 2 s at a corner. The transconductor run used to lose
about 10 to 13 s at tt, slow_cold and fast_hot_wcs, where ngspice found no operating point for
the second dc sweep by gmin or source stepping and fell back to the 10 ms transient. With P and
O now hung from VLEVEL, every analysis of that run found its operating point by gmin or source
stepping at all five corners, and the transient stays only as the fallback. The CPU time of one
run is not steady, since two runs of the bench of commit 96ce28b at slow_hot printed 16.3 and
4.9 s.

Results
-------

From ``signoff sim signoff/fusedlowpass.toml model --corner CORNER --samples 0`` at each locked
corner on commit 630b438, scp_transconductor and bias_mirror extracted, every other block from
its schematic. The transistors' output noise is the noise bench in the CI runs of commits
ee90e31 and f1b90b7, whose grid still ended at 236.6 Hz, and their THD at 70 mVrms is the thd
bench in the CI run of commit 90ebe62.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_hot_wcs
   * - Transistor cutoff (Hz)
     - 100.54
     - 91.40
     - 107.65
     - 111.48
     - 87.32
   * - Model cutoff (Hz)
     - 99.82
     - 90.48
     - 107.73
     - 109.53
     - 87.70
   * - Cutoff error (%), limit 5
     - 0.72
     - 1.01
     - 0.07
     - 1.75
     - 0.44
   * - Transistor gain at 20 Hz (dB)
     - -0.0427
     - -0.0445
     - -0.0604
     - -0.0495
     - -0.0702
   * - Model gain at 20 Hz (dB)
     - -0.0478
     - -0.0527
     - -0.0531
     - -0.0563
     - -0.0658
   * - Gain error at 20 Hz (dB), limit 0.05
     - 0.0051
     - 0.0082
     - 0.0073
     - 0.0068
     - 0.0044
   * - Output at 1% THD (mVrms)
     - 118.2
     - 94.9
     - 150.2
     - 154.7
     - 115.5
   * - Model output noise, 0.5 to 250 Hz (uVrms)
     - 21.20
     - 20.31
     - 22.53
     - 22.97
     - 22.16
   * - Transistor output noise, noise bench, 0.5 to 236.6 Hz (uVrms)
     - 21.66
     - 20.68
     - 23.27
     - 23.47
     - 22.83
   * - Dynamic range (dB), limit 62, stretch 70
     - 74.9
     - 73.4
     - 76.5
     - 76.6
     - 74.3
   * - Model THD at 70 mVrms (%)
     - 0.302
     - 0.494
     - 0.179
     - 0.167
     - 0.324
   * - Transistor THD at 70 mVrms (%)
     - 0.31
     - 0.48
     -
     -
     -
   * - Gm (nS)
     - 131.93
     - 131.57
     - 128.33
     - 130.54
     - 127.75
   * - V_L (mV)
     - 80.3
     - 73.0
     - 92.3
     - 93.0
     - 92.5
   * - Gm V_L (nA)
     - 10.60
     - 9.61
     - 11.84
     - 12.14
     - 11.82
   * - Input offset (mV)
     - -0.85
     - -0.27
     - -3.30
     - -0.26
     - -3.53
   * - G_O, G_X (pS)
     - 266, 281
     - 270, 274
     - 295, 331
     - 334, 344
     - 325, 358
   * - Gm / (Gm + G_O)
     - 0.99798
     - 0.99795
     - 0.99771
     - 0.99745
     - 0.99746
   * - C1, C2 (pF)
     - 295.6, 147.8
     - 325.1, 162.6
     - 266.1, 133.1
     - 266.1, 133.1
     - 325.2, 162.6
   * - Follower shift (mV), gain
     - 264.6, 0.9996
     - 332.6, 0.9996
     - 176.3, 0.9994
     - 275.4, 0.9995
     - 176.2, 0.9994
   * - Transconductor noise at O (fA/rtHz), corner (Hz)
     - 86.0, 5.4
     - 81.9, 5.7
     - 90.2, 5.0
     - 91.8, 5.7
     - 90.0, 5.0
   * - VCM noise (nV/rtHz), corner (Hz)
     - 809, 7.4
     - 858, 6.5
     - 767, 8.9
     - 753, 10.3
     - 921, 6.3
   * - Follower noise (nV/rtHz), corner (Hz)
     - 533, 50
     - 503, 54
     - 580, 45
     - 571, 54
     - 581, 45

All three rows of the model hold at every locked corner, the stretch row included. The gain at
20 Hz agrees within 0.0082 dB (slow_cold). Before the output conductances the model's gain at
20 Hz was -0.009 to -0.017 dB, so it sat 0.031 to 0.053 dB above the transistors' and would
have missed the gain row at fast_hot_wcs (the fitted instances of the same command on commit
96ce28b, run again with a measure at 20 Hz). The conductances also moved the model's cutoff
0.5 to 0.7% down at every corner, so the cutoff error grew where the model already sat below
the transistors (at most 1.75%, slow_hot) and shrank at fast_hot and fast_hot_wcs. The 1% THD
amplitude is lowest at slow_cold, where V_L is smallest (the thermal voltage is lowest) and the
cutoff is low, so XOUT works furthest into its tanh at 20 Hz.

The model's output noise now covers the whole band. With the fit of commit 96ce28b at tt, the
last 13 Hz add 0.9% (21.10 uVrms up to 236.6 Hz, 21.29 uVrms up to 250 Hz, runs not kept), and
the new fit gives 21.20 uVrms. The noise bench's figures in the table still stop at 236.6 Hz,
so they are not a like-for-like comparison. What the model leaves out is the bench's IBIAS
mirror, whose noise reaches the core through the bias tree, and the small parts of the switches
and the precharge buffer. The model also has no headroom limit, no even-order distortion and no
stop-band floor (see the datasheet's frequency response), and it does not model power-down or
wake-up.

The transient's accuracy was checked at tt, in runs made while the bench was written and not
kept, by tightening reltol to 1e-6 with abstol 1e-16, and separately the
largest step from 20 us to 5 us. THD at 10, 30, 70, 140 and 200 mVrms, the
cutoff and the noise moved by less than 0.01%.

Dynamic range and the noise budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's target is 76 dB at every corner (architecture, Beyond the specification, step 1).
The model reaches it at fast_hot and slow_hot only, and slow_cold stays lowest at 73.4 dB.
Every noise source of the model is fitted from a transistor run at the corner, so a quieter
circuit reaches the figure at the next run of the bench, with no change to the model. VCM's
noise comes from the macro's .noise of VCM, and the fixed bias line's noise reaches the
follower run through its current source, which takes VPFIX from the real bias tree. The tail
line's noise cancels at O and X, and the 1% amplitude does not depend on the noise at all.

With one group of sources set to zero at a time in the instance fitted at slow_cold (runs not
kept), the model's 20.31 uVrms splits into 9.8 uVrms from VCM, 12.2 uVrms from the follower with
its bias line and 12.9 uVrms from the core. With VCM's noise at OUT down to its budget of
5 uVrms the dynamic range at slow_cold would be 74.2 dB. 76 dB there needs at most 15.0 uVrms in
all, which leaves 5.8 uVrms for the follower and its bias line beside the core's 12.9 uVrms.

Planted fault
-------------

``tests/faults/c2_plates_on_ground.patch`` puts C2's bottom plates on VSS instead of VB, a slip
that leaves every device in place. The core then has two real poles, so the transistors'
cutoff falls while the model, which takes C2 from the plates themselves, keeps its own. In
``signoff run signoff/fusedlowpass.toml --only faults`` on commit 0a816fe the transistors'
cutoff read 51.9 (fast_hot_wcs) to 65.9 Hz (slow_hot) and the model_agreement row 67.2 to
70.0%, so the row failed at all five corners. The older fault swapped_capacitors still failed
the cutoff row at all five corners in the same run (120.3 to 153.0 Hz). The faults check also
runs every row of the specification on a clean copy, to show that each row passes without its
fault. That clean pass was stopped before it ended, so the run gave no verdict of its own. The
clean model_agreement row passes at all five corners (Results above), and the clean cutoff row
in the CI run of commit 90ebe62.

On commit 630b438 the patch was applied by hand to a copy of the project and the model bench
run at each locked corner with ``signoff sim``. The transistors' cutoff read 51.9 (fast_hot_wcs)
to 65.9 Hz (slow_hot), model_agreement failed at all five corners (66.2 to 68.9%), and so did
model_gain_agreement (0.33 to 0.54 dB). The copy must not sit two folders below a checkout of
the project. Signoff adds the project's root to ngspice's sourcepath, and
``benches/common/macro_on.inc`` includes ``../../cells/fusedlowpass.spice``, which from such a
copy's root resolves to the checkout's own cells, so the fault does not show.

Amplitude sweep
---------------

``make model-sweep`` runs the model bench at each locked corner, then the left model over 10 to
200 mVrms, and the thd bench at slow_cold over the same amplitudes, with
``signoff sim records/records.toml thd --corner slow_cold --samples 0 --at signal_rms=...``. It
writes the table below, failed runs included. The table predates VCM's noise in the model
(commit 1016f30), which no transient carries, and the output conductances (commit 630b438),
which lowered the model's THD at 70 mVrms by 1.3 to 1.8% of its value at the five corners
(Results above, against the table of commit ee0081f). It has not been made again since.

.. include:: model_sweep.rst

In that table (``make model-sweep`` on commit f218466, model and extracted transistors), at
slow_cold the model and the transistors agree within 5% from 30 to 140 mVrms, and the 1%
point falls at about 95 mVrms in both. Below 30 mVrms the transistors read up to twice the
model's THD (0.015% against 0.009% at 10 mVrms), because the quad is not exactly symmetric
and gives second harmonic, which a tanh cannot. At 200 mVrms the transistors read 6.4%
against the model's 6.0%.

Long records
------------

Every run of the model bench leaves in its folder (``build/signoff/fusedlowpass/spec/model/CORNER/``
after ``make check``, or the ``--out`` folder of ``signoff sim``) the compiled model,
``fusedlowpass_model.osdi``, and the fitted instance, ``fusedlowpass_fit.inc``, which holds
one ``.model`` card named ``fusedlowpass_fit``. A long record runs through them without the
kit. For example, with a two-column file of time and input voltage about VCM in ``record.txt``:

.. code-block:: text

   * ECG record through the model fitted at tt
   .include fusedlowpass_fit.inc
   VCM NCM 0 0.4
   AREC %vd([NS NCM]) record
   .model record filesource (file="record.txt" amploffset=[0] amplscale=[1]
   + timeoffset=0 timescale=1 timerelative=false amplstep=false)
   RIN NS IN 100k
   NFILTER IN OUT 0 fusedlowpass_fit
   CL OUT 0 1p
   .control
   pre_osdi fusedlowpass_model.osdi
   tran 100u 1 0 100u
   wrdata out.dat v(in) v(out)
   .endc
   .end

VCM should be the ``vcm_v`` figure that the bench printed at that corner. A PWL source
(``VREC NS NCM pwl(...)``) serves as well for a short record.

``make ecg`` (``tools/ecg_record.py``) does exactly this with the synthetic ECG record of
``tests/cases/synthetic_ecg.txt`` (64 s at 1 kS/s, written by ``tests/cases/synthetic_ecg.py``
with named seeds), at each corner that ``make model-sweep`` left a run for. It compares the
output with an ideal 98 Hz Butterworth lowpass of the same straight-line input
(``fusedlowpass_measure.butterworth``, exact for such an input) and writes
``doc/ecg_record.rst``, failed corners included. On commit f218466 the 64 s record took 6 to
10 s of CPU at each corner, so an hour of ECG takes 6 to 10 minutes. The rms error against the ideal filter is 115 uV at tt, where the
model's cutoff is 100.3 Hz, and 427 to 590 uV at the other corners, whose cutoffs lie 7 to
12 % from 98 Hz. Those figures predate the output conductances, which lowered the model's
cutoff by 0.5 to 0.7% and its passband gain by 0.04 to 0.05 dB, and ``make ecg`` has not been run
since. The datasheet shows the table and a part of the record.
