Design failures
===============

Each entry gives what failed, where it showed, its cause and the fix. Figures are from
schematic runs of ``signoff sim`` at the corner named.

Core
----

Shared sink line in the core
  The first core used plain source-coupled pairs with a half-tail NMOS sink on each output,
  all on one VSINK line from the bias tree. The noise bench gave 124 uVrms at tt on the core
  alone. The line's own noise (its PMOS copy and NMOS diode) reaches all five sinks at once
  and adds coherently, about six times over at the output, and each tail's shot noise reaches
  both the output and the free drain of its pair. Fix: every follower became a source-coupled
  quad with mirror loads, so each sink is a copy of its own pair's free drain and the tail
  noise cancels. The core gave 39.7 uVrms with C1 = 200 pF.

Core noise still at the limit
  With the quad and C1 = 200 pF, C2 = 100 pF the core alone gave 39.7 uVrms at tt, which
  leaves nothing for the VCM path and the follower. The core's channel noise is about
  2 n kT/C a node. Fix: C1 = 300 pF, C2 = 150 pF and pair devices of 640 um2. The whole
  macro then gave 34.1 uVrms at tt.

Wide single-finger devices
  The tail (W = 18.9 um) and the boost copy in the tree (W = 21 um) were drawn as one finger.
  The kit's model gives a single finger wider than about 15 um far less current per micron,
  so the tail carried 2.86 rather than 3 units and the boost copy 39 rather than 15 units.
  The cutoff sat at 93.8 Hz at tt. Fix: fingers of the unit width (ng = 3 and ng = 15).
  The cutoff moved to 98.0 Hz.

THD window
  The thd post script first took every whole period from the start of the record and gave
  0.89 % at tt, because the first period holds the filter's start-up transient. Fix: the
  window starts at 100 ms (``--start 0.1``), which gives 0.38 %.

Stop band of the first core topology
  The first core had the input follower's complementary output feeding a node without a
  capacitor, and the output follower read that node. The function bench gave only 11.9 dB of
  rejection at 1 kHz at tt. In that topology the capacitor-free node carries the whole input
  at high frequency, and the stop band rests on an exact cancellation that a few picofarads of
  gate capacitance on the node destroy (a hand model gives -13 dB at 1 kHz with 5 pF there).
  Fix: of the topologies with the same transfer function, the core now uses one in which two
  followers copy the output onto the far plate of C2. The ac bench gives -63 dB at 1 kHz at
  tt, at a notch where the feedthrough of the pair devices' gate capacitance cancels the
  biquad's response, and between -46 and -49 dB from 2 to 10 kHz. The output noise fell from
  34.1 to 18.7 uVrms.

Core boost on release
  BOOST also raised every core tail 16 times through the tree. When BOOST fell, the tails
  dropped within 0.2 ms while the mirror sinks, which follow through their gate capacitance,
  lagged. The capacitor-free node of the core fell to 75 mV, VO dipped 50 mV, and the output
  took until 11.8 ms after EN to come within 1 mV (wakeup bench, tt). A 100 pF capacitor on the
  tail line, boost factors of 4 and 8, a resistor in the tail line and a shorter CHARGE state
  left the wake-up between 8.0 and 11.8 ms and the release dip between 13 and 25 mV. Without
  the core boost the followers start at normal current from the precharge, the offsets they
  must recover are a few millivolts, and the wake-up is 3.0 ms at tt. Fix: the core boost was
  taken out of the tree. BOOST still raises the mid-rail buffer's output stage.

Mid-rail buffer
---------------

Second stage too slow
  The buffer's second stage was first an NMOS at W/L 1/57. Its output pole sat near 14 kHz and
  the normal-mode phase margin was 42 degrees at tt and 37 at fast_hot. Fix: W/L 1/20 (two
  W = 1 um, L = 10 um in series, still Vgs 0.19 V at ff 70 C) and a nulling resistor in series
  with Cc.

Mirror pole at the crossover
  The first stage's mirror load was three W = 1.4 um, L = 40 um devices a side. Its 1.8 pF put
  the mirror pole near 10 kHz, by the crossover. Fix: W = 1 um, L = 28.6 um, 86 um2 a side.

Input wells on the tail
  With the input pair's wells on its tail node, the 0.3 V step of the tail during precharge
  kicked the reference by 80 mV through the well capacitance, and VCM overshot by 35 mV and took
  0.2 ms to recover through the 29 MOhm divider. Fix: the wells sit on VDDG.

Nulling resistor too large
  A nulling resistor of 2.5 MOhm brought gm1 Rz close to one at slow_cold and flattened the loop
  gain near 0 dB (gain margin 11 dB). Fix: 1.7 MOhm with Cc = 8.4 pF.

Oscillation in boost after release
  In the wakeup bench at slow_cold, VCM oscillated between 0.305 and 0.415 V near 1 MHz for
  all of SETTLE_FAST, and the run took 10 CPU minutes. In boost the 1.7 MOhm nulling resistor
  and the boosted output stage form a local loop with a gain near 35 that rings near 1 MHz,
  and with a bare VCM pin it lifts the loop gain back above 0 dB there (-15 degrees of margin
  at the second crossing). The stability bench missed it, because it always loaded the pin
  with 5 pF and judged only the first crossing. Fix: BST switches 400 kOhm across the nulling
  resistor, and the stability bench measures the loop gain with series and shunt injection,
  with the pin bare and loaded, at every crossing. The wakeup run at slow_cold takes 76 s.

Reference
---------

Supply ripple through the input pair's wells
  With REF filtered through the pseudo-resistor and the pair's wells on VDDG, the psrr bench
  still gave 20.0 dB at tt. REF carried a tenth of the VDDA ripple, because the 800 um2
  thick-oxide gate couples to its well through about 1.4 pF, against 13 pF on REF. Fix: the
  pair's wells sit on TAIL, which follows REF, so that capacitance is bootstrapped. The psrr
  bench then gave 72.5 dB at tt (``signoff sim`` at tt on the first, uncommitted version of
  the reference).

REF drifting after RELEASE
  In the wake-up bench at slow_cold REF fell by 0.1 mV/ms after RELEASE and never settled, so
  OUT moved 0.19 mV over the record's last 2 ms and the wake-up post script refused the run.
  The static ON state did not drift, and a finer time step or a tighter reltol changed nothing.
  Holding REF with 0 V sources showed 0.36 pA into the pseudo-resistor's drain and as much into
  the pair's gate, which is ngspice's default gmin of 1e-12 S across each junction times
  0.36 V. Against the pseudo-resistor's 4 pS that is no small shunt. Fix: the configuration
  sets gmin to 1e-15 S for every bench, which tightens the solution and eases no tolerance.
  The drift is then gone and the pseudo-resistor carries the 0.7 fA that its conductance and
  REF's offset give.

Operating point at ss, 1.32 V, 0 C with mismatch
  Two of 20 mismatch samples of the ac bench at that crossing found no operating point, with
  rhigh's vmax warnings from the divider and the nulling resistor during gmin stepping (the
  divider then tapped VDDG at 29 MOhm). The same gmin of 1e-12 S across every junction is
  large beside the nanoamp bias network's conductances, and the gmin and source steps drove
  the divider's nodes out of rhigh's range. With gmin at 1e-15 S all 20 samples solve on the
  design of commit 96ce28b and on the present one (``signoff sim ... ac --corner slow_hot
  --at vdd=1.32 --at temp=0 --samples 20``), and the cutoff_mismatch_crossing row now holds
  that crossing.

REF's DC value from an operating point
  The operating point of the ON state put REF from 150 uV above to 270 uV below DIV,
  depending on the corner and on the solver's options, although leakage can only pull REF
  down. The kit's cap_cmim has 55 mOhm in series with its plate, and beside that element a
  few femtoamps into a node whose only DC path is 4 to 8 pS cannot be resolved. Tighter
  tolerances made the operating point fail. Fix: the wake-up rows take DIV's value in the ON
  state as REF's target, and the reference bench measures the leakage offset on a copy of the
  netlist with the REF capacitor left out, which carries no DC current anyway.

REF short of its level at RELEASE with 20 pF
  With 20 pF on REF and CHARGE lengthened to 80 cycles, REF was still 0.42 mV short of its
  level at RELEASE at slow_cold, because REF and the pair's gate charge through the divider's
  16 MOhm there with a time constant of 0.38 ms. Fix: 14 pF on REF, which leaves 28 uV at
  RELEASE (wake-up bench at slow_cold, REF saved by hand). The reference's noise at OUT is
  then above its budget, as signoff/pending says.

Bypass leakage
  The bypass switch across the pseudo-resistor at W 1 um leaked 1.0 fA from REF at 70 C,
  which with 0.17 TOhm put REF 0.18 mV under DIV at slow_hot. Fix: W 0.6 um, the narrowest
  that still settles REF within CHARGE at ss 0 C, which leaves 0.13 mV (reference bench).

VCM's noise at OUT above 5 uVrms
  The budget of the architecture is 5 uVrms of VCM's own noise at OUT from 0.5 to 250 Hz.
  Three designs were run with the noise bench at tt (``signoff sim``, schematic buffer):

  1. Pseudo-resistor of 0.19 TOhm into 10 pF, thick-oxide pair on a 20 nA tail, 40 nA output
     stage, 86 um2 mirror: 9.4 uVrms. The pseudo-resistor gave 6.5 uVrms of it, the pair and
     mirror the rest.
  2. The same with the tail at 40 nA and the output stage at 20 nA, so the current stayed the
     same: 8.4 uVrms.
  3. Then 20 pF on REF, a 343 um2 mirror and Cc of 12 pF: 5.3 uVrms, but REF was 0.42 mV short
     of its level at RELEASE at slow_cold. With 14 pF, which settles, it is 6.3 uVrms at tt and
     8.3 uVrms at fast_hot.

  The pseudo-resistor's kT/C goes as 1/(R C^2). R is capped by REF's leakage, 0.9 fA at 70 C
  against a 0.2 mV share of REF's 0.3 mV, so about 0.2 TOhm. C is capped by REF's charge
  through the divider's 12 to 16 MOhm within CHARGE, and a lower divider resistance costs
  current beyond the 15 nA that the reference may add. The pair's shot noise on a 40 nA tail
  is 2.1 uVrms by itself. The row stays open with its best figure.

Bias line's share of OUT's noise above 10%
  The budget is 10% of OUT's noise power for the fixed bias line. Runs of the noise bench at
  tt:

  1. The signed-off design: the bias tree holds 27.8% and the bench's IBIAS mirror 5.3%.
  2. With the reworked mid-rail buffer the total fell, and the tree holds 30.9% and the IBIAS
     mirror 6.1%. Most of it is the flicker of the bias mirror's four 40 um2 units, whose copy
     feeds the fixed line, and it reaches OUT 1:1 through the follower's current source.
  3. A 10 GOhm and 20 pF filter on the follower's current-source gates (an ideal resistor, to
     see whether any filter could do it) took the tree's share to 1%, but the gates' own
     current through 10 GOhm moved the current source's bias and its shot noise and the
     resistor's kT/C reached OUT, which rose from 20.68 to 22.69 uVrms.

  A fixed line that does not share the tail mirror's noise needs either larger mirror units,
  which would no longer be the core's tail unit (design review R11), or its own reference leg
  of about 10 nA, beyond the current budget. The row stays open with its best figure.

Reference on sg13_lv devices
----------------------------

The specification allows sg13_lv devices only, and the reference of commit 7a9ad8a held REF with
five thick-oxide devices. The attempts below were each run with ``signoff sim`` on the psrr,
vss_ripple, reference, stability and noise benches at the five locked corners (schematic buffer,
drawn cells extracted), on a version of the cell that was not committed unless its commit is
named. Together they are the trade that the architecture asks for: the highest rejection at
50 Hz that thin oxide gives with every binding row met. The unfiltered ratio, with REF tied to
DIV, is the floor: 9.7 to 10.1 dB at 50 Hz on VDDA and on VSS.

Thick-oxide devices swapped for thin oxide
  The cell of commit 7a9ad8a with its five devices made sg13_lv. The 800 um2 PMOS pair leaked
  201 pA from REF at fast_hot, and REF sat 183 mV above DIV there and 180 mV below it at
  slow_cold, through a pseudo-resistor of 18 pS to 1.5 nS. The rejection at 50 Hz was 12.8 dB
  at fast_hot, the output noise 35.1 uVrms at tt, and the vss_ripple operating point failed at
  slow_cold. Cause: a thin PMOS gate leaks 0.86 pA/um2 at ff and 70 C, and the filter's
  resistance was sized for femtoamps. Fix: an NMOS pair, sized below.

NMOS pair whose drains sit at the mirror
  An NMOS pair of 20 um2 a side on a PMOS mirror, a diode-connected replica and 30 pF. REF
  leaked -1.7 pA at fast_hot, and the pseudo-resistor spread from 0.10 nS (slow_cold) to
  29.5 nS (fast_hot_wcs). The rejection was 10.7 dB at fast_hot and 36.5 dB at slow_cold.
  Cause: the channel current of a thin gate falls steeply with Vgs, so a wide pair at 0.1 V
  leaks little there, but its drain overlap leaks the other way in proportion to W and steeply
  with the drain's height above the gate, here 0.45 V. The replica at 0.1 nA and W/L 10 sat
  near zero Vgs at ff and 70 C, far from saturation. Fix: cascodes hold the pair's drains near
  REF, and the replica and pseudo-resistor are narrow long units.

Cascode gate from VCM
  The cascodes' gate was first a diode above VCM. The operating point then failed in the
  stability bench's release state at slow_hot (gmin and source stepping and the transient
  start all failed), and one variant settled with VCM at 0.77 V. The diode closes a second loop
  from the output into the first stage. Fix: the diode stands on TAIL, which follows REF, and
  its current is one of the tail's units.

Replica out of saturation at ff and 70 C
  With two pseudo-resistor units in series and twelve diode-connected replica units, the
  rejection was 31.9 dB at fast_hot and 31.3 dB at slow_cold, and the pseudo-resistor read
  1.55 nS at fast_hot against 0.22 nS at tt. Each replica unit at 8 pA had a Vds of only 4.6 mV
  at fast_hot, because a long sg13_lv NMOS at picoamps sits near zero Vgs there, so its
  conductance came out seven times the servo's aim. Fix: a follower lifts the replica's drain
  one Vgs above its gate, so every replica unit stays saturated and the conductance follows
  the replica's current: 0.35 to 0.57 nS over the five corners.

Pseudo-resistor's own gate current
  With the follower and units of 0.15 um by 33 um, REF sat 0.25 mV above DIV at fast_hot_wcs,
  over the 0.2 mV share of the leakage. The units' channel current at their own Vgs flows out
  of both ends, and over their conductance it grows as L squared. Fix: units of 0.15 um by 8 um,
  which leave at most 0.105 mV at every corner (reference bench).

Buffer's own supply rejection
  With REF filtered to -44 dB at tt, VCM still moved 32 dB below VDDA there. With Miller
  compensation into X, X follows VCM above the dominant pole, so the PMOS driver's Vsg carries
  the supply's ripple and only the loop gain at 50 Hz (about 70) holds it. Returning Cc to the
  cascode's source instead left the buffer unstable (-61 degrees at tt). Fix: Cc of 6 pF with
  Rz of 7 MOhm, which doubles the loop gain at 50 Hz and keeps at least 64 degrees in normal
  mode. The buffer's error and REF's filtered ripple are then of similar size and near opposite
  phase at 50 Hz, so they partly cancel.

  The result, with five replica units, the small output stage of the note on VCM's dip below and
  the IBIAS pin of the bias chain's note, as committed: at least 45.2 dB on VDDA and 45.4 dB on VSS
  at the five corners (.ci/run on commit 9f62904), 50.6 dB or more at the five crossings of
  ``records/records.toml`` (``signoff sim`` of the psrr bench on commit c742ee2),
  and 42.99 to 50.35 dB on VDDA and 43.10 to 50.24 dB on VSS over six mismatch samples at
  slow_cold and fast_hot (``signoff sim``). Two RC sections, the architecture's other candidate, were not built, since the
  single section met the 40 dB aim within REF's area and CHARGE's time.

Operating point of REF at a crossing with mismatch
  With the two-unit pseudo-resistor, sample 8 of the ac bench's 20 at ss, 1.32 V, 0 C, passives
  bcs found no operating point (dynamic and true gmin stepping, source stepping and the transient
  start all failed), in the first .ci/run of the thin-oxide reference. REF's only DC path is the
  pseudo-resistor's 0.4 nS, whose gate a servo at 0.1 nA sets. A nodeset of REF at a third of
  the supply solved that sample, but then samples 14 and 9 of the offset bench at tt failed in the
  same way, with REF alone or with VCM too, and more iterations (itl1 500) or more steps
  (gminsteps and srcsteps 50) did not help. Cause: dynamic gmin stepping lowers gmin tenfold at
  each step, from 1e-3 S to the 1e-15 S that the configuration sets, and REF's solution jumps
  where gmin passes its own conductance. Fix: the configuration steps gmin by three instead of
  ten (gminfactor 3), which eases no tolerance and adds no guess. The three failing samples then
  solve, and so do all 20 samples of the offset bench at tt, all 20 of the ac bench at that
  crossing and all 80 at the four other corners (``signoff sim`` with ``--samples 20``).

OUT's DC shift under 50 Hz on VDDA
  With 50 mV of 50 Hz on VDDA, OUT's mean settles 2.73 mV high at slow_cold and 2.06 mV high at
  fast_hot_wcs (``make ripple-record`` on commit d242f97), against the 1 mV aimed at. The
  pseudo-resistor conducts in proportion to exp((VG - VS) / n U_T) from whichever end is lower,
  and VG follows DIV through the servo, so it conducts more while DIV is above REF, and REF
  climbs. With VG held still instead, the asymmetry reverses. Three attempts put a capacitor on
  the servo's node RD, so that VG follows DIV's ripple only in part (``signoff sim`` of the
  ripple_record bench at slow_cold and fast_hot_wcs on a copy of the cell, not committed):

  1. 5 pF: +1.22 mV at slow_cold and +1.46 mV at fast_hot_wcs.
  2. 10 pF: -0.50 mV and +0.43 mV, within the aim.
  3. 20 pF: -1.78 mV and -0.88 mV.

  With 10 pF, though, the servo's 0.1 nA needs tens of milliseconds to charge RD at wake-up, so
  the replica's current into DIV is missing in CHARGE and REF starts RELEASE 1.09 mV under DIV's
  ON-state value at tt. The wake-up then took 7.80 ms at tt, and at slow_cold and fast_hot_wcs
  OUT was still outside 1 mV at the record's end (wakeup bench on the same copy). A servo that
  settles within CHARGE and tracks slowly in ON needs a switched mode of its own, which has not
  been built. The capacitor was left out, and the shift stays open in signoff/pending.

VCM dipping 18 mV as BOOST fell
  With a boost of 1 uA from a wide NMOS sink and a wide PMOS driver, the wake-up at tt took
  7.19 ms against 4.99 ms before, and OUT sat 2.3 mV low for 2 ms after the boost's end. VCM
  dipped 17.7 mV when BOOST fell, and IN followed it through the front end. The two devices were
  not units of the normal stage, so X sat 52 mV higher in boost than in normal mode, and the
  stage took tens of microseconds to move it back. Fix: the boost adds whole units, twelve of
  the sink and six of the driver as fingers, so X keeps its level. The wake-up at tt is then
  5.28 ms (wakeup bench at tt, CHARGE of 80 cycles).

Operating point with a boost of parallel units
  The same boost drawn as 24 separate sink devices and 6 driver devices made the stability
  bench's operating point fail at tt in charge mode and at slow_cold in normal mode. The same
  units as two multi-finger devices converge at every corner.

REF short of its level at RELEASE with 36 pF
  With CHARGE at 80 cycles REF was 0.51 mV short of DIV at RELEASE at fast_hot_wcs and
  0.12 mV at tt, and the wake-up at slow_cold failed its end check. REF's 36 pF charges through
  the divider's 8.1 MOhm. Fix: CHARGE of 120 cycles and SETTLE of 150, so READY still comes
  302 cycles after the sequence starts, 9.3 ms after EN. REF is then within 0.09 mV of DIV at
  RELEASE at every corner (wakeup bench).

Switch bank and follower
------------------------

Level-shifter reset
  A single reset NMOS with its gate on VDDA and its source on the control pin took 1.3 nA for
  each high input at VDDA 1.32 V, VDDD 1.08 V, ff 70 C. Fix: the complements of RELEASE and
  BOOST come from inverters supplied by the BIAS_ON pin and are reset by SLEEP in power-down,
  and BIAS_ON's reset is a stack of three.

Header drop
  A header sized for 2 uA dropped 14.5 mV at the 3.7 uA that boost drew at slow_hot. Fix: W
  from 4 um to 7 um, 8.4 mV at 3.7 uA for 0.2 nA more leakage.

Wide follower device
  A 40 to 80 um single-finger follower had 50 mV more Vsg than a 20 um one, since the kit's
  model raises the threshold of a very wide finger. Fix: 10 um fingers.

Gate tunnelling in power-down
  At ff 70 C gate tunnelling is about 3.4 nA/um2 for an NMOS at 1.32 V and 0.4 nA/um2 for a
  PMOS, and it was first left out of the leakage count. Fix: every device that is on in
  power-down has the least gate area.

Floating gated rail in power-down
  With the header off, VDDG and every node of the gated blocks were held only by leakage. At
  ss 0 C the operating point of power-down, where the wakeup and function benches start,
  converged only through ngspice's transient fallback, and in one of the eight mismatch samples
  of the wakeup bench it did not converge at all. Fix: a stacked minimum NMOS on SLEEP pulls
  VDDG to VSS in power-down. The operating point now converges in gmin stepping in every
  sample, and the power-down current at ff 70 C went from 2.37 to 2.39 nA (powerdown bench).

Pins below VSS when EN drops
  With EN low for one clock in SETTLE (enable_drop bench, tt, pulse clock, switch bank of commit
  96ce28b), VCM fell to -62.3 mV, IN to -48.9 mV and IBIAS to -182 mV as the sequencer returned
  to OFF. The stacked minimum pull-down emptied VDDG in about 0.1 us, and the gates and wells on
  the rail kicked the mid-rail buffer's X and Z nodes to -0.2 V, which Cc carried onto VCM, while
  the precharge clamp emptied VA and VO in microseconds and pulled IN below VSS through XIN's
  gates and the front end's 100 kOhm. Fix: 10 MOhm in series with the VDDG pull-down, a 20 pF
  rail capacitor, and 1 MOhm in series with the precharge clamp. The rail now falls in about
  0.1 ms and C1 and C2 empty in about 0.5 ms. The lowest pin is then IN, at -6.6 mV at tt,
  -8.1 mV at slow_cold and -3.3 mV at fast_hot_wcs, and VCM stays above -0.3 mV (enable_drop
  bench, drawn cells extracted). The power-down current at fast_hot is unchanged at 2.46 nA
  (powerdown bench), and the wake-up at slow_cold rose by about 0.1 ms (6.25 ms with the pulse
  clock, against 6.15 ms).

Sequencer and its co-simulation
-------------------------------

Buffers on the clock input
  Kit buffers between the clock, enable and reset sources and the ADC bridge tripled the time
  steps at each clock edge. Fix: the sources drive the bridge through 1 kOhm.

Clock edges and CPU time
  About 40 time steps a clock period took the function bench to 293 s. Fix: the clock stops
  2.3 ms after READY, which moved the wake-up time by 4 us at tt.

Time step at CHARGE entry
  At slow_cold the step into CHARGE stopped with "timestep too small" near the IBIAS mirror,
  depending on where ngspice put its steps around the co-simulation's events. Fix: a tighter
  charge tolerance (chgtol) in the sequencer include.

Clock root in the detailed router
  With the flow's default wider spacing on the clock tree's root nets, CLK ran into the supply
  via stack beside its pin, and the detailed router sat on one spacing violation for about
  170 s before it reached zero (``make flow`` before commit 1223b24). Fix: the tree is built with
  ``-apply_ndr none``, and routing converges in about 15 s with the same slacks (``make flow``
  on commit 1223b24).

Kit cell models in Icarus
  Icarus 13 stops on the specify blocks of the kit's standard-cell models (ifnone with an
  edge-sensitive path), so the gate-level sequencer bench and reset test could not compile.
  Those blocks also drive the delayed copies of the flops' inputs. Fix: the logic bench writes
  a copy of the models without the specify blocks into its run folder and ties each delayed
  input to its pin, and fails if the models ever change shape.

Floor of the tone measurement
  A -120 dB floor in the tone measurement was below the interpolation error that one tone
  leaks into the other's bin. Fix: the floor is -80 dB.

Benches
-------

Input check of the ECG run
  The first run of ``make ecg`` (commit f218466) compared the simulated source with the record at
  the record's own sample times and failed at every corner by up to 0.45 mV. ngspice's time
  points do not fall on the samples, so interpolating its output there cuts the corners of the
  straight-line input at each QRS edge. Fix: the record's straight lines are evaluated at
  ngspice's time points instead, and they agree within 1 uV.

Temperature in a control section
  The bias deck used ``temper`` inside ``.control``, where ngspice does not know it. Fix: a
  behavioural source outside the control section carries the temperature to a node.

Tail current read after a transient
  The thd deck read a vector of the operating point after the transient, when it is no longer
  the current plot, and ngspice failed. Fix: the vector is named with its plot (``op1``).

Single-point AC measure
  The psrr deck measured ``find ... at=50`` on a one-point sweep, which ngspice cannot
  interpolate. Fix: the figure is printed from the one point.

Device totals of the noise analysis
  The per-device totals that ngspice prints for OSDI devices do not add up to the output noise.
  In the noise bench at tt the bias mirror's diode was printed at 12.4 uVrms, while its noise sources add to 4.7
  uVrms, which is also what integrating its spectrum gives. Fix: the noise shares are computed
  from the sources of each device, and the post script fails unless they add up to the total
  within 1 %.

Noise band short of 250 Hz
  The noise bench ran ``noise ... dec 40 0.5 250``, whose last point is 236.6 Hz, because a
  decade grid from 0.5 Hz never lands on 250 Hz. The row, the datasheet and the shares
  integrated 5 % less band than the specification names: 21.66 uVrms at tt (noise bench with
  the old grid, drawn cells extracted). Fix: a lin grid of 500 points in 0.5 Hz steps, whose
  ends the bench prints from the grid itself (0.5 and 250 Hz). The same run gives 21.87 uVrms at
  tt.

ON-state solve beside the co-simulated sequencer
  An ``op`` in the wakeup deck's control section, before or after its transient, left the
  second analysis without the sequencer: ngspice printed "mismatched XSPICE/co-simulator input
  counts: 3/0" and the controls stayed low for the whole record, because Icarus starts only in
  the first analysis of a process, and ``reset`` does not restart it. Fix: the wakeup,
  wakeup_offset and enable_drop benches are command benches. ``fusedlowpass_measure.sequenced``
  runs the deck's circuit twice in separate ngspice processes from the same header, once with
  1 Ohm holds on the control pins and an ``op`` that writes OUT's and REF's ON-state values, and
  once with the holds at 1e12 Ohm and the deck's own transient.

Clock edges and the wake-up's CPU time
  The wake-up's 30 ms record took 18,061 time points (wakeup bench, tt), about 40 a clock
  period at the pulse source's 5 ns edges, since ngspice cuts its step at every breakpoint. Edges
  of 1 and 5 us let the bridge pass unknown levels long enough that the logic counted extra edges
  (RELEASE rose one and 17 cycles early in short runs). A digital oscillator (``d_osc``) took the
  record to 2,520 points, but its events run ahead of the analog solution. A step rejected after
  an edge turned time back in Icarus ("time reversal in Icarus Shim VPI", enable_drop bench, tt),
  and with the repaired switch bank the step into CHARGE at slow_cold stopped at "timestep too
  small" near NBREF. Fix: the clock is a smooth square wave from a behavioural source, with no
  breakpoints, into a bridge with a single threshold, and the largest step is 7 us, under half a
  period. The record stops at 11 ms. The run at tt takes 3,398 time points, and READY is seen
  6.8 us later than with the pulse source, since the bridge sees each edge at the next step.

Replica followers in the thd bench
  To read each follower's own current without probing the drawn cell, the thd bench was given
  four copies of scp_transconductor with every pin held by an ideal source at its original's node
  voltage. With the copies in the circuit the operating point failed in every stepping method
  at tt and 0 C, and at 70 C the first time step failed ("trouble with node eoout#branch"). With
  the copies held at zero for the operating point and brought up over 9 ms, the transient stopped
  at "timestep too small" near 8.6 ms in XOUT's copy, while each copy alone ran through. The
  cause is not found yet, and the bench still prints the C2 current for XIN, XREP and XC2.

Bias chain
----------

Cutoff below its limit at fast_hot_wcs
  The ac bench gave 74.1 Hz at fast_hot_wcs (ff, 1.08 V, 70 C, passives at wcs), and the
  crossings of the design review (R11) spread the cutoff 1.55 to 1. The tree's tail diode
  (8.64 um by 63 um) and the tails (18.9 um by 63 um, three fingers) were different devices,
  fed from IBIAS through an NMOS leg, and at ff and 70 C the gate current of the NMOS stacks
  and of the tails' 4800 um2 pulled the reference nodes. Fix: the bias mirror's diode of two
  2 um by 20 um units sits on VTAIL itself, each tail is four of the same units, and the NMOS
  leg only feeds the VPFIX diode. With plates of 128.1 um the cutoff spans 86.8 to 112.7 Hz
  over the corners and crossings, and 85.4 to 112.7 Hz with mismatch (see "Cutoff over corners").

Gate current of the bench's IBIAS mirror
  The bench's mirror of W/L 1/200 stacks (784 um2 on its reference node) gave IBIAS at 0.945
  of its ideal value at fast_hot (bias bench). Fix: single devices of W/L 1/50, 200 um2 for
  the diode and the copy and 98 um2 for the cascodes, at Vgs near 0.13 V. Their gate current
  is 0.87 % of IBIAS at fast_hot.

Operating point with small cascodes in the bench mirror
  With 50 um2 cascodes (1 um by 50 um) in the bench's mirror, the ac bench at tt stopped with
  "Transient op failed, timestep too small" after gmin and source stepping had failed. Fix:
  cascodes of 1.4 um by 70 um, which converge at every corner.

IBIAS pin too low for a cascoded sink at slow_cold
  The pin is the gate and drain of the cascode diode XMP0C under the tail line's diode, so it
  sat two PMOS Vsg below VDDG, 0.232 V above VSS at slow_cold. The bench's cascoded sink keeps
  about 0.2 V across its bottom device, which left its cascode 34 mV, and the sink's headroom
  (the smaller Vds less 4 UT) was -60.2 mV there and 17.4 mV at slow_hot, both at 1.08 V. IBIAS
  then followed the supply into the fixed line and the follower's current source, and OUT
  rejected VDDA by 45.7 dB at 50 Hz and 32.8 dB at 1 kHz at slow_cold. Cause: XMP0C and XMP1C
  were tail units, 2 um by 20 um (W/L 0.1), at a Vsg of 0.47 V there with body effect. Fix:
  both are 14 um by 0.7 um in two fingers (W/L 20), at 0.33 V. The pin sits at 0.373 V at
  slow_cold, the headroom is 61.7 mV there and at least 24.8 mV at every corner and both supply
  ends (fast_hot, where the bottom device sets it and the pin does not), NCOPY stays within
  1.1 mV of VTAIL, and, with the thick-oxide mid-rail buffer of commit 7a9ad8a, the rejection at
  slow_cold is 68.9 dB at 50 Hz and 47.0 dB at 1 kHz. The
  cutoff moved by at most 0.5 Hz (91.4 to 91.9 Hz at slow_cold). The wider devices' drain
  junction and gate-drain overlap put tens of picoamps into NCAS at ff and 70 C that move with
  the supply, so the rejection at 50 Hz fell from 58.4 to 56.4 dB at fast_hot and from 60.2 to
  58.8 dB at fast_hot_wcs. 20 um by 1 um left 65.2 mV at slow_cold but 55.5 dB at fast_hot, and
  its transconductor run of the model bench lost its operating point at slow_cold in the fault
  copy of ``signoff run``; 10 um by 1 um kept 57.1 dB but left only 46 mV. Figures from
  ``signoff sim signoff/fusedlowpass.toml bias psrr ac`` at the five locked corners, bias at
  1.08 and 1.32 V, drawn cells extracted, before and after the change, and from the same psrr
  decks run again by hand at 1 kHz. The bias bench at the crossings of ``records/records.toml``
  (``signoff sim records/records.toml bias``) gives at least 61.7 mV (ss at 0 C and 1.08 V),
  against -60.2 mV before. The ibias_sink_headroom row now holds the headroom at every corner,
  at 1.08 and 1.32 V.

Slope factor step
  The bias bench first took its step of O from a dc sweep from 0.3995 to 0.4005 V. At
  slow_cold and 1.08 V the sweep's first point converged to a solution with 9 nA in the P
  and O sources, and slope_factor read 0.021. Fix: three separate operating points, which
  give 1.461 there.

Layout
------

Wide-metal spacing hidden by the wide line itself
  The first version of ``layout/rule_check.py`` found no violation in four of its own test
  cases (M1.e, Mn.e on Metal2 and Metal4, and the case with two violations), where a 0.5 um
  Metal1 line faced a 2 um neighbour 0.19 um away. Both lines are wide, and KLayout's
  separation check shielded the gap with the wide line's own metal, which is the same shape in
  both of its inputs. Fix: the check runs without shielding, and because each gap is then
  found from both sides, the pairs are merged into one area per gap before they are counted.

Latch-up tie distance in the two-row quad
  With each quad device drawn as two 4 um rows between dummies, the quad grew to ten rows, 50.8
  um high, with well ties only above and below it. ``signoff run
  signoff/scp_transconductor.toml`` on commit 0deff6e failed LU.a at four places along the
  middle of the array (the first at 40.34, 69.55 um), where the P+ diffusion lay about 25 um
  from the nearest tie. Fix: a third well tie on T runs across the middle, between the two XMD
  rows, so that the array stays symmetric about its centre and every row is within about 14 um of a tie.

Pin left behind by the swapped-gate fault
  The P pin of scp_transconductor was placed on the gate via of an XMA row. With the fault
  applied, XMA's gates move to O and the pin was left on no Metal2, so the faulted drawing
  failed DRC (Pin.f_M2 at -2, 59.74 um) besides LVS. Fix: the P pin sits on an XMC row, whose
  gates the fault leaves on P.

Wake-up
-------

Precharge to VCM
  C1 and C2 were precharged to VCM through the switch bank while the boosted mid-rail buffer
  drove the pin. With the input's DC 20 mV off VCM the wakeup bench needed 9.2 to 9.6 ms to
  come within 1 mV at tt and slow_cold, and READY rose at 8.38 ms, before the output had
  settled. The filter must then slew its whole state through the followers' nanoamps. Fix: a
  gated copy of IN (precharge_buffer) drives VA and VO through the gates during CHARGE, and
  VCM no longer sees C1 and C2.

Offset of the plain mirror
  The first precharge buffer had a plain NMOS mirror under its PMOS pair. Its diode sat at
  0.12 V at ff 70 C while the output sat at the input level, and the copy was 4 to 11 mV low over
  0.26 to 0.56 V (dc run of the buffer alone, fast_hot_wcs). Fix: a cascoded mirror, which holds
  the copy's drain at the diode's own Vds. The offset is now -0.7 to 0 mV at fast_hot_wcs and
  -0.1 to 0.5 mV at slow_cold over the same range.

Precharge node after RELEASE
  With the tail off, the mirror still held its gate charge and pulled the precharge node to 5 mV.
  The off gates then drew from VA, VB and VO, and the core settled 7.7 mV away from its own
  operating point (wakeup bench, fast_hot_wcs, final OUT 537.1 mV against 544.9 mV). Holding the
  node at IN through a switch was not enough on its own: the off mirror still leaks about 10 nA
  at ff 70 C, which the switch drew from IN, 1.3 mV through the 100 kOhm. Fix: both mirror gates
  are pulled to VSS, a switch on PRECHARGE takes the mirror off the output, and a switch on
  PRECHARGE_B holds the output at IN. The gates now see only the followers' offsets, as they
  did with VCM on their far side, and IN sits within 20 uV of VCM.

Followers' own offsets
  A copy of IN on VA, VB and VO leaves VO and C2 off the core's own operating point by the
  followers' offsets, which the copy cannot know. At fast_hot_wcs they are 4.4 mV a follower on
  the input side and 13 mV from VO to VB (offset deck in the ON state, schematic), so C1 starts
  8.8 mV and C2 17.4 mV off, and the wake-up there stayed 9.2 to 9.4 ms with the input at VCM
  or 20 mV off it (wakeup bench, 8 mismatch samples). Fix: VB's gate is open during CHARGE, so
  XC2, which follows VO through XREP, charges C2 to its own offset while VA and VO are held. C2
  then starts within 0.6 mV of its final voltage, and the wake-up at fast_hot_wcs fell from
  9.25 to 7.14 ms with the input at VCM. C1's 8.8 mV remains.

VB during CHARGE at slow corners
  With VB left to XC2, the wake-up at slow_cold rose from 2.0 to 7.94 ms and at tt from 3.2 to
  7.15 ms (wakeup bench). At slow_cold VB does not settle during CHARGE: it sits 21 mV above VA
  at the end of CHARGE, against 1.8 mV in the ON state, and is still rising when the gates
  open. The cause is not found yet. The change was kept because the slowest wake-up over every
  corner and sample fell from 9.45 ms (fast_hot_wcs) to 8.19 ms (slow_cold, 8 mismatch samples).
  SETTLE was first set to 176 cycles from the fast_hot_wcs samples alone, and READY then rose
  up to 0.29 ms before the output had settled at slow_cold (ready_margin rows). Fix: SETTLE is
  202 cycles, which puts READY at 8.69 ms, 0.50 ms after the slowest sample.

Precharge from VA
  To take XIN's offset into the precharge, the buffer was tried with its input on VA, driving
  VO alone, with VA and VB left to XIN and XC2 during CHARGE. The path from VA through the
  buffer, XREP, XC2 and C2 back to VA is positive feedback, and with XIN's nanoamps as the only
  restoring force VA ran up to 0.74 V during CHARGE and the output was still 5 mV off at 10 ms
  (wakeup bench with the input at VCM, fast_hot_wcs). Not taken: the buffer copies IN.

VB's gate against the repaired bias chain
  The choice above was made before the bias chain was repaired. With the repaired chain and
  the drawn cells extracted, the wakeup bench was run once more both ways (schematic
  capacitors, input at VCM). With VB left to XC2 it gave 5.22 ms at tt, 6.15 ms at slow_cold and
  5.05 ms at fast_hot_wcs. With VB on the precharge copy it gave 3.20, 2.93 and 8.18 ms, so the
  copy still loses at the corner with the lowest cutoff, where the followers' offsets are
  largest. VB stays with XC2, and SETTLE stays at 202 cycles, which leaves about 2.5 ms of
  margin at slow_cold.

Crossings
---------

False operating point of the bias bench
  At ss, 1.32 V, 70 C with bcs passives (``make crossings``, corner ss_bcs_high_hot) every
  stepping method of the bias bench's first operating point failed, and ngspice's transient
  fallback settled on a false state with VPFIX at 1.25 V, IBIAS at 1.8 times its ideal value and
  a slope factor of 0.14. The macro's own benches at the same point were normal (ac 112.0 Hz).
  Fix: the bench sets VTAIL and VPFIX one Vsg below the supply as node sets, and source stepping
  then converges to the true point (tail over IBIAS 2.002, slope factor 1.475).

Model
-----

False states in the transconductor sweep
  The first fit swept P from 0.2 to 0.6 V in one dc sweep with O held at 0.4 V (tt, drawn
  cells extracted, runs of the first fit before commit ee0081f, not kept). At two points near P - O = +0.1 V the port current jumped to 14.6 nA, above
  the half tail, while X carried almost nothing. With P above O the pair's mirrors are starved,
  Newton stalls, and ngspice falls back to a transient operating point whose default 10 us
  leaves the mirror nodes far from their DC levels. Steps of 1 mV gave seven such points, and
  more iterations (itl2 = 1000) still left one. Fix: P is stepped away from O in both
  directions from the operating point, the fallback runs for 10 ms (``optran``), which settles
  every point, and the fit fails if X does not carry the complement of O within 10% of the
  limit, so a false point can never pass as a figure.

Transconductance fitted over the whole sweep
  A least-squares tanh over P - O of -0.2 to +0.2 V gave 137.5 nS, 4.6% above the local slope of
  131.5 nS at the operating point (tt, drawn cells extracted, a run before commit ee0081f, not
  kept), which alone would use most of the 5% allowed for the
  cutoff. Beyond about 0.8 of its limit the quad's current falls short of a tanh, because the
  devices that carry the whole tail leave saturation. Fix: the tanh is fitted only where the
  current stays within 75% of its limit, which covers the swing of XOUT at 1% THD. The fitted
  Gm is then within 0.8% of the slope at the operating point at every locked corner (model
  bench on commit ee0081f).

Model noise short of the transistors'
  The first model had noise sources only on the four transconductors and the follower, and its
  output noise was 18.67 uVrms at tt (model bench on commit ee0081f) against 21.66 uVrms from
  the noise bench (.ci/run on commit ee90e31, drawn cells extracted), so its dynamic
  range read about 1 dB high. The missing part was VCM's own noise, which the bench's input
  follows and the mid-rail buffer makes (a fifth of the output noise power at tt). Fix: the
  model bench takes .noise of VCM from the transistor macro at the corner, and the model puts
  that noise in series with IN. Its output noise is now 2 to 4% under the transistors' at every
  corner (model bench on commit 1016f30).

Model gain above the transistors'
  The model's transconductors had no output conductance, so its core had a DC gain of exactly
  1, and its gain at 20 Hz sat 0.031 (slow_cold) to 0.053 dB (fast_hot_wcs) above the
  transistor macro's (model bench on commit 96ce28b, with a measure at 20 Hz added by hand).
  On a long record the model then stayed closer to an ideal filter than to the transistors.
  Fix: each transconductor's output conductance at O and at X is fitted from dc sweeps of its
  ports at the corner (about 0.27 nS at tt, a DC gain of 0.998 for each follower), and the bench
  prints the model's and the macro's gain at 20 Hz. They now agree within 0.0082 dB (model
  bench on commit 630b438).

Model noise band short of 250 Hz
  The model bench ran every .noise on a decade grid from 0.5 Hz, whose last point falls short
  of the band's end: 223.4 Hz for the block runs and 236.6 Hz for the model. The model's output
  noise at tt then read 21.10 uVrms, 0.9% less than over the whole band (model bench on commit
  96ce28b, its fit run again to 250 Hz). Fix: every .noise of the bench runs on a linear grid
  of 250 points from 0.5 to 250 Hz, the fit fails on a spectrum without both ends, and the
  bench prints the ends of the model's grid and fails unless they are 0.5 and 250 Hz.

Long records that missed clock edges
  The supply-drop record ran 2 s with steps of up to 100 us, and a first 2 s wake-up record did
  the same. The co-simulated sequencer sees the clock only at the analog time points, so with
  steps longer than half a clock period (15.26 us) it missed edges: in the wake-up record it
  stayed in CHARGE for the whole 2 s at slow_cold and fast_hot (make wakeup-long on commit
  c2d8eb9), and READY never rose. The supply-drop figures made that way may hold a sequence
  that ran slower than the RTL's. Fix: both records take steps of at most 14 us, as the
  sequencer's include says, and the supply-drop record is made again.

Supply rejection at slow_cold short of its aim
  The reference was designed for 50 dB of supply rejection at 50 Hz, and it gave 45.7 dB at
  slow_cold against 58 to 71 dB at the other corners (.ci/run on commit 11ab1b2, drawn cells
  extracted, the rest schematic). Cause: the IBIAS pin sits 0.23 V above VSS there, so the
  bench's cascoded NMOS sink leaves saturation and IBIAS follows the supply (design review,
  R41). With an ideal sink in its place the rejection is 72.8 dB. Fix: open, with the
  reference's own block in the next step; the 40 dB row is met.

Model of VCM's noise after the filtered reference
  With REF filtered below 0.1 Hz the model bench failed at every corner: VCM's noise spectrum
  departed from white plus flicker by 89% in power (.ci/run on commit 11ab1b2), since REF's
  filter turns the divider's noise into 1/f^2 across the band (6.9 uV/rtHz at 0.5 Hz against
  0.31 uV/rtHz at 250 Hz at tt). The dynamic range, model agreement and model gain rows gave no
  value, and the planted fault on C2's plates could catch nothing. Fix: the model carries a
  third term of VCM's noise, flicker_noise with exponent 2, and the fit takes white, flicker and
  1/f^2 terms, leaving out any that it weights below zero. The fit is within 4.3% of the
  spectrum at tt, and the model's output noise is 4 to 6% under the transistors' over the
  corners (model bench on commit 3e37a8a against the noise bench of .ci/run on that commit).
