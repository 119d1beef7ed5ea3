fusedlowpass datasheet
======================

fusedlowpass is a second-order Butterworth lowpass with a 98 Hz cutoff for the ECG/EEG channel
of a wearable sensor, built as a power-gated analog hard macro on IHP SG13G2. It takes the
front-end amplifier's output, referred to the VCM pin that it provides, and drives the 1 pF
sampling capacitor of the ADC. It draws about 270 nW at 1.2 V and 27 C from a 1.08 to 1.32 V
supply, and a wake-up sequencer on the digital supply brings it from power-down to a settled
output in under 7 ms (see Electrical characteristics for the run and the view of each figure).

Design
------

The filter is the subthreshold gm-C biquad of "A 1.5 V, 50 nA, 100 Hz, 73 dB-DR, Subthreshold
Lowpass Filter for EEG/ECG Recording" (sections II and III). Each of its four transconductors is
a quad of PMOS devices on one tail, two source-coupled pairs with one gate of each on the
transconductor's own output, so each acts as a follower whose output current is
Gm V_L tanh((V_P - V_O) / V_L). NMOS mirrors copy each pair's free drain into the output, so the
tail's current and noise cancel there. XIN drives VA from IN, XOUT drives VO from VA, and C1
(295 pF) hangs from VO to ground. XREP and XC2 copy VO onto VB, and C2 (148 pF) hangs from VA to
VB, so no transconductor carries the currents of both capacitors. With C1 = 2 C2 the biquad has
w0 = Gm / sqrt(C1 C2) and Q = 0.707.

Every current comes from the IBIAS pin, a PTAT current that the chip's reference sinks from a PMOS
diode in the bias tree. Each tail is four copies of the same 2 um by 20 um PMOS unit as the diode,
so the cutoff follows IBIAS and holds over temperature. Every MOS of the macro is an sg13_lv
device, and every capacitor a cap_cmim.

A two-stage Miller buffer drives VCM from REF, a third of VDDA taken by a divider of matched
resistors and filtered by a pseudo-resistor into 36 pF, so VCM keeps its DC level with the supply
while ripple at 50 Hz is held off it. Thin oxide leaks, so the filter is built around its leakage.
The buffer's input pair is NMOS, wide for its length, so its Vgs stays near 0.1 V at ff and 70 C,
where a thin gate's channel current is small, and cascodes hold the pair's drains near REF, since
the drain overlap of a thin gate leaks steeply with the drain's height above it. The
pseudo-resistor is two short units in series, whose gate a replica on DIV sets, so its
conductance follows the replica's current over the corners (0.35 to 0.57 nS, a pole near 2 Hz).
Any current that the gates leave on REF crosses that conductance, and the units are short because
their own gate current over their conductance grows as the square of their length. A bypass brings
REF to the divider's level during CHARGE. The reference and its buffer draw less than 15 nA more
than the unfiltered VDDA/3 of commit dc1406e (power bench, in the run that the tables name), and
no part of them biases itself, so they need no start-up circuit. A PMOS source follower drives
OUT, and the switch bank gates every branch off in power-down. The quad and the bias mirror are
drawn common-centroid and simulated from their extracted layout.

.. code-block:: text

    VDDA ──► switch_bank ──► VDDG (gated rail) ─┬──────────────┬──────────────┬─────────────────┐
             header, level shifters,            │              │              │                 │
             precharge gates, clamps            ▼              ▼              ▼                 ▼
                ▲  BIAS_ON RELEASE BOOST    bias_tree ──► biquad_core ──► output_follower ──► OUT (1 pF)
                │                           IBIAS pin     4 x scp_transconductor
    EN, CLK ► wake_sequencer (VDDD)                       C1 = 295 pF, C2 = 148 pF
                └──► READY                                  ▲ precharge of VA, VO (CHARGE only)
                                           precharge_buffer ┘◄── IN (gated copy, no DC current)
                                             midrail_buffer ───► VCM (VDDA/3, filtered near 2 Hz)
    IN (from VCM through 100 kOhm) ──► biquad_core

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VSS
     - ground
     - common ground of the macro and the sequencer
   * - IBIAS
     - input
     - PTAT bias current, 10 nA at 27 C (10 nA x T / 300.15 K), sunk by the chip's reference
       from a PMOS diode inside the macro; the pin sits two Vsg below VDDA, 0.37 V above VSS
       at slow_cold and 1.08 V, 0.52 to 0.76 V at tt and up to 0.95 V at fast_hot and 1.32 V
       (bias bench, in the run that the tables name, drawn cells extracted)
   * - IN
     - input
     - filter input, DC within 100 mV of VCM, from a source of up to 100 kOhm
   * - OUT
     - output
     - filter output for a 1 pF sampling capacitor, one PMOS Vsg above the core's output
       (OUT sits 267 mV above VCM at tt, power bench of the run that the tables name)
   * - VCM
     - output
     - mid-rail reference for the front end, VDDA/3 at DC and filtered by a pole near 2 Hz, so
       50 Hz ripple on either supply is held off it; no DC load, and at most 5 pF
   * - BIAS_ON, RELEASE, BOOST
     - input
     - controls from the sequencer at VDDD levels, all low in power-down

The sequencer has CLK (32.768 kHz), RST_N, EN and READY on VDDD, which may lie anywhere in 1.08
to 1.32 V independently of VDDA. EN is synchronised in two flops.

Operation
---------

.. list-table::
   :header-rows: 1

   * - State
     - BIAS_ON
     - RELEASE
     - BOOST
     - READY
     - Cycles
     - What happens
   * - OFF
     - 0
     - 0
     - 0
     - 0
     - until EN is seen high
     - every branch open; the gated rail, VCM, OUT and, through the precharge gates, C1 and C2
       pulled to VSS
   * - CHARGE
     - 1
     - 0
     - 1
     - 0
     - 120 (3.66 ms)
     - bias on; the precharge buffer copies IN onto VA and VO through the gates, XC2 charges C2
       to the core's own offset, the bypass across the reference's filter brings REF to the
       divider's level, and the boosted mid-rail buffer brings up VCM
   * - SETTLE_FAST
     - 1
     - 1
     - 1
     - 0
     - 32 (0.98 ms)
     - capacitors released, precharge buffer off and its output held at IN, mid-rail buffer
       still boosted
   * - SETTLE
     - 1
     - 1
     - 0
     - 0
     - 150 (4.58 ms)
     - normal operation, READY held back
   * - ON
     - 1
     - 1
     - 0
     - 1
     - until EN falls
     - normal operation

EN low returns the sequencer to OFF on the next clock edge from any state, and reset lands in
OFF. READY rises 302 cycles (9.22 ms) after the sequence starts, 9.28 to 9.31 ms after EN rises,
since the sequence starts on the third clock edge after EN. READY therefore stays within 10 ms for a
clock up to 7 % slow. A fast clock shortens CHARGE and SETTLE alike; only the nominal clock was run.

Sequencer interface
-------------------

EN may change at any time. The sequence starts on the third rising edge of CLK after EN rises
(61 to 92 us), and every control is low from the third rising edge after EN falls, whatever
the state. A pulse on EN shorter than a clock period is either missed or seen at one edge, and
in that case BIAS_ON and BOOST are high for one period while RELEASE and READY stay low. EN low
at a rising edge during a wake-up returns the sequencer to OFF, and the next rise starts the
sequence again with its full dwells. RST_N clears every output at once, whatever EN and CLK
are doing, and a release with EN high starts the sequence as an EN rise would.

The sequencer acts only on clock edges. With CLK stopped the outputs hold, and EN low is seen
only once the clock runs again, so CLK must keep running until every control is low.

The logic bench (``make logic``) checks each of these rules on the RTL and on a netlist of the
kit's standard cells made by Yosys, around a model of the macro that settles within 1 mV as
late as the slowest wake-up of the sign-off (6.86 ms, a mismatch sample at fast_hot_wcs).

Interface rules
---------------

* EN must be low whenever VDDA is off. The sequencer runs on VDDD and cannot see VDDA, so a
  supply that returns with EN high finds the core without its precharge while READY stays
  high. After a drop of 1 ms OUT needs up to 218 ms (fast_hot_wcs) to come back within 1 mV,
  because REF recovers through its filter (Records outside CI); longer drops were not run.
* The output is valid once READY is high. READY comes at least 2.45 ms after the output has
  settled within 1 mV in every wake-up run of the sign-off (table below), and the 2 s records
  of the wake-up keep OUT within 1 mV of the ON state's DC solve after READY (Records outside
  CI).
* The supply rejection rests on IBIAS not moving with the supply. The chip's reference must sink
  10 nA x T / 300.15 K and stay saturated with 0.37 V across it, the pin's lowest level. A
  cascoded NMOS sink of sg13_lv devices like the bench's (2 um by 100 um bottom devices under
  1.4 um by 70 um cascodes, both W/L near 1/50) keeps each device at least 24.8 mV beyond 4 U_T at
  every corner and both supply ends (ibias_sink_headroom row, in the run that the tables name).
  The output follower's current source turns a relative change of IBIAS into about n U_T (30 mV)
  times as much on OUT, so, by that estimate, a sink that moves by less than 3 % per volt keeps
  this path 60 dB down.
* The wake-up holds for an input DC anywhere within 100 mV of VCM. The sign-off runs 20 mV above
  and below VCM at slow_cold and fast_hot_wcs. With the wakeup_offset bench at
  ``--at input_offset=-0.1,-0.05,0.05,0.1`` (``signoff sim`` on commit e93d738, drawn cells
  extracted) the wake-up is 6.83, 6.80, 6.75 and 6.71 ms at fast_hot_wcs and 4.74, 4.41, 3.75
  and 3.75 ms at slow_cold, and READY still follows the settled output by at least 2.47 ms
  (fast_hot_wcs, 100 mV below VCM). Wider offsets were not run.
* EN may fall and rise again at any time. With EN low for one clock in SETTLE, IBIAS, IN, OUT
  and VCM stay within 7.2 mV below VSS and 152 mV below VDDA, and the wake-up from the second
  edge is at most 6.67 ms (enable_drop rows, in the run that the tables name, drawn cells
  extracted). The control pins, driven by the kit's sg13g2_buf_1, overshoot to 29.9 mV below
  VSS and 33.8 mV above VDDA for a few nanoseconds on their own edges at slow_cold, in every
  wake-up; those excursions are the drivers' and are not held to the rows' 10 mV.
* OUT sits one PMOS Vsg above the core's output, so the ADC should take VCM plus that shift as
  its reference, or be calibrated. The shift's spread over mismatch is in the table.
* An ADC whose sampler resets its 1 pF to VSS before each acquisition needs an acquisition time
  of at least 50 us (see Notes for the ADC).
* The ADC's 1 pF samples the follower's wideband noise as well as the filter's band. The noise
  bench integrates the output noise up to 100 MHz, past the follower's pole, which gives the
  noise that the held charge carries: about 99 uVrms at tt, or 0.1 fC rms (620 electrons) on
  1 pF, and up to 111 uVrms at fast_hot. This comes from .noise of the static ON state, and
  since ngspice has no periodic noise analysis it is an estimate.

Electrical characteristics
--------------------------

The tables below are written by ``tools/datasheet_tables.py`` from the sign-off run that its
first line names. The view "extracted" means the two drawn cells, scp_transconductor and
bias_mirror, were simulated from their extracted layout (capacitance only) with the schematic
capacitors, and every other block from its schematic. The view "model" is the Verilog-A model
whose parameters the model bench fits from block runs at the same corner (see the model's own
document). The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs),
fast_hot (ff, 1.32 V, 70 C, bcs), slow_hot (ss, 1.08 V, 70 C, bcs) and fast_hot_wcs (ff, 1.08 V,
70 C, wcs). The bench drives IN from VCM through 100 kOhm and loads OUT with 1 pF. A "--" marks
a bench that does not run at that corner.

.. include:: characteristics.rst

VCM is a third of VDDA at DC, and 50 Hz on either supply reaches it along two paths of about
the same size. REF's filter passes the divider's ripple 35 to 41 dB below VDDA over the corners,
and the buffer's own error, its loop gain at 50 Hz against the ripple on its PMOS driver, is 36
to 39 dB below VDDA. The two are near opposite phase at 50 Hz, since the filter's residue falls
with frequency and the buffer's error grows with it, so VCM moves 45.3 dB (fast_hot) to 64.2 dB
(slow_hot) below VDDA (psrr decks of the run that the tables name, run again by hand with REF and
VCM printed, drawn cells extracted). Both paths follow IBIAS and the ratio of two cap_cmim, so the
cancellation holds over the corners and the crossings: OUT rejects VDDA by at least 45.2 dB at
the five corners (psrr bench, in the run that the tables name) and by at least 50.6 dB at the
five crossings of the records (ss_high_cold; ``signoff sim`` of the psrr bench at each crossing
on commit c742ee2, drawn cells extracted). Mismatch unbalances the two paths. Six samples at
slow_cold and fast_hot gave 42.99 to 50.35 dB (``signoff sim`` of the psrr bench on commit
d242f97, drawn cells extracted), but a mismatch sample at fast_hot can fall below the stretch
row's 40 dB. Ripple on VSS against the bench's ground moves REF, VCM, IN and OUT together, since
REF's capacitor returns to VSS, and OUT against VSS rejects it by at least 45.4 dB (slow_cold,
vss_ripple bench, in the run that the tables name). The rejection falls away from 50 Hz: below
REF's pole near 2 Hz VCM follows a third of VDDA, and above the buffer's crossover of a few
kilohertz VCM follows VDDA nearly one to one (Supply rejection over frequency, below). The
thick-oxide reference of commit 7a9ad8a gave 45.7 dB at slow_cold and 71.4 dB at tt, with devices
outside the specification's set.

The noise bench's post script splits the output noise power by block and device kind. At tt, in the
run that the tables name (drawn cells extracted), the core's PMOS pairs give about 23 %, its NMOS
mirror stacks 9 %, the bias tree 20 % (mostly the PMOS diodes on VTAIL and VPFIX), the mid-rail
buffer 42 % (33 % from its NMOS devices, the pseudo-resistor's thermal noise into REF's 36 pF and
the pair's flicker), the output follower 3 % and the bench's IBIAS mirror 4 %. Flicker noise makes
up 41 % of the total. VCM's own noise reaches OUT at 15.4 to 18.3 uVrms over the corners, about
three times the stretch budget of 5 uVrms, because REF's 36 pF alone carries 10.7 uVrms of kT/C
at 27 C, most of it above REF's pole. The fixed bias line carries 19 to 21 % of the output noise
power against the stretch budget of 10 %. Both stay open (design failures).

Curves
------

.. figure:: plots/frequency_response.png

   Frequency response at the five corners (ac bench, drawn cells extracted, ``make plots``)

Above the notch near 1 kHz the stop band rises to its highest gain near 1.9 kHz and stays below
it up to 10 kHz (the table gives that gain at each corner). The gate capacitance of the pair
devices feeds the input forward to the output there, and near 1 kHz that path cancels the
biquad's own response, which gives the notch. A channel that needs more attenuation above 2 kHz
must add a pole ahead of the ADC.

.. figure:: plots/noise_spectrum.png

   Output noise density at the five corners (noise bench, drawn cells extracted, ``make plots``)

.. figure:: plots/cutoff_ibias.png

   -3 dB cutoff against IBIAS at tt (ac bench with ``ibias_scale`` swept, ``make plots``)

The cutoff follows IBIAS: 54.5, 73.7, 100.5, 133.3, 177.7 and 211.4 Hz for 5, 7, 10, 14, 20
and 25 nA at 27 C (``make plots`` on commit ec632dc, drawn cells extracted, tt). It grows a
little slower than the current above 10 nA, as the pairs leave weak inversion. Only 10 nA is
signed off.

.. figure:: plots/wakeup.png

   Wake-up from power-down at tt (wakeup bench with the sequencer, drawn cells extracted,
   ``make plots``)

Model and long records
----------------------

A Verilog-A model of the filter, four tanh transconductors with C1, C2 and the output follower,
stands in for the transistors where a run would be too long. The model bench fits its parameters at
each corner from block runs of the transistor cells (drawn cells extracted), and its cutoff stays
within the table's figure of the transistors' at the same corner. The dynamic range in the table is
the model's output at 1 % THD over its output noise. The model's output noise is 2.0 to 2.6 % under
the transistors' at every corner (the model's noise from the model bench against the extracted noise
bench, both in the run that the tables name), so its dynamic range reads up to 0.2 dB high. The
amplitude sweep and the ECG record below were made on commit f218466, with the thick-oxide
reference, and have not been made again. The
model's own document gives the equations, the fit and every fitted parameter.

.. figure:: plots/thd_amplitude.png

   THD against input amplitude at 20 Hz: the model at the five corners and the transistors at
   slow_cold (``make model-sweep``, table in the model's document)

``make ecg`` drives a 64 s synthetic ECG record through the model fitted at each corner and
compares the output with an ideal 98 Hz Butterworth lowpass of the same input. The record
(``tests/cases/synthetic_ecg.txt``, written by its generator beside it) holds beats at about
72 per minute with 5 % spread of the RR interval and an 80 mV R wave, 20 mV of baseline wander,
8 mV of 50 Hz mains and 2 mVrms of white noise, sampled at 1 kHz. The comparison starts after
2 s. The offset is the follower's shift, and the gain is fitted by least squares. The error is
the output less its offset against the ideal output, and the residual is what is left after
the fitted gain as well. Most of the error comes from the cutoff's distance from 98 Hz at the
corner, which moves the QRS edges.

.. include:: ecg_record.rst

.. figure:: plots/ecg_record.png

   Part of the ECG record through the model fitted at tt, beside the ideal Butterworth
   (``make ecg``)

Wake-up
-------

During CHARGE the precharge buffer, a unity-gain amplifier with its input on IN, drives VA and
VO through the precharge gates, so C1 starts at the input's own level rather than at VCM. VB's
gate stays open, and XC2 brings C2 to the core's own offset from VO. The buffer's gate on IN
draws no DC current, its tail is switched on only while BOOST is high and RELEASE is low, and
outside CHARGE its output is held at IN, so that the open gates see only the followers' offsets.
In power-down its output is pulled to VSS and holds VA, VB and VO there through the gates. The
buffer costs nothing in the ON state, since its tail is open there. Its own offset is within
0.7 mV over 0.26 to 0.56 V at its input (dc run of the buffer alone, fast_hot_wcs and slow_cold,
schematic).

REF is charged during CHARGE through the bypass across its filter, from the divider's Thevenin
resistance of 8.1 MOhm, so it starts RELEASE within 0.085 mV of the ON state's DC value of DIV at
every corner, and it stays within 0.084 mV at READY and at the record's end (ref_release, ref_ready
and ref_end rows, in the run that the tables name, drawn cells extracted). CHARGE is 120 cycles
for that charge. SETTLE is 150 cycles, so READY comes 9.3 ms after EN and leads the slowest
mismatch sample's settled output by 2.45 ms in that run. The characteristics give the wake-up and
READY's lead at each corner, over mismatch and with the input off VCM, each judged against a DC
solve of the ON state rather than the record's end.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Count
     - Area (um2)
   * - scp_transconductor, drawn, 94.88 um by 120.13 um
     - 4
     - 45592
   * - bias_mirror, drawn, 24.26 um by 25.63 um
     - 1
     - 622
   * - cap_cmim plates of 128.1 um by 128.1 um (C1 twelve, C2 six)
     - 18
     - 295374
   * - cap_cmim of REF's filter, 155 um by 155 um (36 pF)
     - 1
     - 24025
   * - cap_cmim of the mid-rail buffer's compensation, 63.2 um by 63.2 um (6 pF)
     - 1
     - 3994
   * - cap_cmim on the gated rail, 115 um by 115 um (20 pF)
     - 1
     - 13225

The cells' areas are those of the drawn layout in the run that the characteristics name, and
the plates' area is their schematic size times their count. The capacitors take nearly nine
tenths of the area in the table. The other blocks are not drawn yet, so their devices are not
counted.

.. figure:: plots/scp_transconductor.png

   scp_transconductor as drawn by the layout script (``make cell-plots``)

.. figure:: plots/bias_mirror.png

   bias_mirror as drawn by the layout script (``make cell-plots``)

Sequencer implementation
------------------------

The wake-up sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2), which repairs it at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) standard-cell corners. ``make flow`` runs it, and the flow bench of
the sign-off configuration runs the same script. OpenSTA then times the routed netlist at each
corner alone, with a 5 % derate (late 1.05, early 0.95) and the parasitics that the flow
extracts from the routed layout with OpenRCX. The kit has nominal extraction rules only, so
both corners use the same parasitics.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
   * - CLK
     - 32.768 kHz clock, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - RST_N
     - asserted at any time, released 0 to 20 ns after the clock edge, so recovery and removal are timed
   * - EN
     - asynchronous, at most 10 ns to the synchroniser's first flop, no hold check
   * - BIAS_ON, RELEASE, BOOST, READY
     - 5 ns output delay for the level shifters and buffers on VDDA, 10 fF load

The figures below come from ``make flow`` on commit 1223b24, on the routed layout. The flow
bench in ``.ci/run`` on commit f1b90b7 gave the same violation count and slacks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells, fill left out
     - 104, of which 14 flip-flops and 3 clock buffers
   * - cell area
     - 1544 um2 (33 % of the core)
   * - die
     - 104.56 um x 104.56 um
   * - routing violations (detailed router and antenna check)
     - 0
   * - worst setup slack
     - 9.39 ns at slow, on EN's 10 ns bound (clocked paths keep about 30.5 us)
   * - worst hold slack
     - 0.134 ns at fast, on the BOOST output

The script took 84 s of CPU time on two threads. The routed layout has not been through the
kit's DRC deck, and no LVS was run, because the flow's own LVS target fails as installed.

Notes for the ADC
-----------------

An ADC whose sampler resets its 1 pF to VSS before each acquisition is recharged by the output
follower's current source alone, which carries about 40 nA, so it needs a minimum acquisition
time. ``make sampler`` (benches/sampler.sp at tt, 1 kS/s with a 10 us reset, drawn cells
extracted, commit 90ebe62) gives the error of the held sample against OUT just before the
acquisition:

.. list-table::
   :header-rows: 1

   * - Acquisition time (us)
     - 5
     - 10
     - 20
     - 50
     - 100
     - 200
   * - Error at the sampling instant (mV)
     - -165.3
     - -101.2
     - -10.7
     - -0.060
     - -0.048
     - -0.043

An acquisition of at least 50 us keeps the error under 0.1 mV. A sampler that does not reset
its capacitor sees only the charge sharing with the previous sample, which this run does not
cover.


Records outside CI
------------------

The records below follow up findings R29 to R32, R45 and R47 of the design review. They come from
make targets that a designer runs (``make ibias-tolerance``, ``make supply-drop``, ``make overload``,
``make wakeup-long``, ``make psrr-sweep`` and ``make ripple-record``), and ``make check`` runs none
of them. Every figure here was made by those targets on the thin-oxide reference, on commit
d242f97 (its work tree held changes to documents and to signoff/pending only, so the tables read
``d242f97-dirty``), with scp_transconductor and bias_mirror from their extracted layout
(capacitance only) and every other block from its schematic, as the sign-off configuration
simulates them. That commit differs from the one that the characteristics name in documents and in
the operating point's start (a nodeset of REF there, gmin stepped by three here), not in any circuit.
Each target prints its table in the form given here through ``tools/record_tables.py``, and fails
when a run printed no figure.

Supply rejection over frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make psrr-sweep`` sweeps VDDA's rejection at OUT from 1 Hz to 1 MHz in the static ON state, input
at VCM, at the five corners, and draws the curves below.

.. figure:: plots/psrr_sweep.png

   Rejection of VDDA at OUT, against VSS and against VCM (``make psrr-sweep``)

OUT against VSS rejects VDDA by 40.7 dB or more at 60 Hz (slow_cold), 36.0 dB or more at 100 Hz
and at least 21.6 dB anywhere from 10 to 250 Hz (fast_hot), because the notch that the two paths
of the reference make lies between 40 and 60 Hz. Below REF's pole VCM follows a third of VDDA,
so the rejection falls to 10.1 to 11.4 dB at 1 Hz, against 29.6 to 37.4 dB with the thick-oxide
reference of commit 7a9ad8a. A supply for the macro must therefore keep its ripple below a few
hertz small, or filter it. Above the band OUT against VSS stays near 40 dB up to 1 MHz (41 to
42 dB at 1 MHz), since the filter no longer passes VCM. OUT against VCM, which an ADC referred to
VCM sees, falls from about 45 dB in the band's low end to 11.5 to 13.4 dB at 1 kHz and to
between -7.0 and -1.8 dB near 150 kHz, because above the buffer's crossover the PMOS driver's Vsg
carries VDDA's ripple onto VCM. A front end and ADC referred to VCM need VDDA quiet from about
1 kHz to a few hundred kilohertz; the thick-oxide reference kept OUT against VCM at 30 dB or more
there.

.. include:: psrr_sweep.rst

DC shift under supply ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ripple-record`` puts 50 mV of 50 Hz on VDDA in the static ON state for 2 s after a ramp of
one period, at slow_cold and fast_hot_wcs, and compares OUT's mean over each period with the same
record without ripple. The servoed pseudo-resistor conducts more as DIV rises than as it falls, so
REF climbs, and VCM, IN and OUT follow it. With REF's pole near 2 Hz the shift settles within the
record, and the fit of its exponential approach gives the final shift.

.. include:: ripple_record.rst

The final shift is 2.73 mV at slow_cold and 2.06 mV at fast_hot_wcs, with time constants of 0.11
and 0.07 s, against the 1 mV aimed at (open in signoff/pending). It is a DC shift of the whole
channel's reference: OUT against VCM moves by less than 0.02 mV.

IBIAS tolerance
~~~~~~~~~~~~~~~

``make ibias-tolerance`` runs the ac deck with ``ibias_scale`` at 0.8 to 1.2, which scales the
whole PTAT line of the bench's IBIAS source, so 1 x IBIAS is 10 nA at 27 C. The deck runs as
the bench ac_ibias of the records configuration, which carries no rows, so the cutoff rows do
not report the off-nominal points as misses. The table gives the -3 dB cutoff in Hz. Its last
column is the range of IBIAS over which the cutoff holds 80 to 120 Hz at that corner,
interpolated linearly between the swept points.

.. Printed by tools/record_tables.py from ``make ibias-tolerance`` on commit d242f97-dirty (documents changed only)
   at tt, slow_cold, fast_hot, slow_hot, fast_hot_wcs,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.8 x IBIAS
     - 0.9 x IBIAS
     - 1 x IBIAS
     - 1.1 x IBIAS
     - 1.2 x IBIAS
     - IBIAS for 80 to 120 Hz (x nominal)
   * - tt
     - 83.0
     - 91.9
     - 100.6
     - 109.1
     - 117.4
     - 0.8 or less to 1.2 or more
   * - slow_cold
     - 75.9
     - 84.0
     - 91.9
     - 99.6
     - 107.1
     - 0.851 to 1.2 or more
   * - fast_hot
     - 88.9
     - 98.5
     - 107.8
     - 117.0
     - 126.0
     - 0.8 or less to 1.134
   * - slow_hot
     - 91.9
     - 101.8
     - 111.4
     - 120.8
     - 130.0
     - 0.8 or less to 1.091
   * - fast_hot_wcs
     - 72.0
     - 79.8
     - 87.4
     - 94.9
     - 102.1
     - 0.902 to 1.2 or more

The cutoff holds 80 to 120 Hz at every corner for IBIAS from 0.902 to 1.091 of its nominal,
which is -9.8 % to +9.1 %. fast_hot_wcs sets the low end and slow_hot the high end, and at
0.8 x IBIAS the cutoff at fast_hot_wcs is 72.0 Hz. At tt the cutoff moves as IBIAS to the power
0.87 below nominal and 0.85 above.

The sign-off's cutoff rows also hold slow_hot and fast_hot_wcs at both ends of supply and
temperature. The ac bench of the records configuration runs those crossings at every corner
(``signoff sim records/records.toml ac --corner tt,slow_cold,fast_hot,slow_hot,fast_hot_wcs
--samples 0 --at ibias_scale=0.8,0.9,1,1.1,1.2`` on commit 3e37a8a, drawn cells extracted, the
bounds interpolated as in the table; not run again on the thin-oxide reference, whose cutoffs at
nominal IBIAS moved by at most 0.5 Hz). There slow_hot at 0 C and 1.32 V brings the high end down
to 1.070 and fast_hot_wcs at 70 C and 1.08 V holds the low end at 0.903, so over the crossings
the tolerance is -9.7 % to +7.0 %, and the chip's reference must keep IBIAS within that band of
its PTAT line over the whole supply and temperature range. All 125 runs solved and gave a
cutoff.

VDDA dropped in ON
~~~~~~~~~~~~~~~~~~

The supply_drop bench wakes the macro with the co-simulated sequencer as the wakeup bench does
(EN at 1 ms, READY at 10.7 ms), in steps of at most 14 us. At 14 ms VDDA falls to 0 in
10 us, stays there for 1 ms and returns in 10 us, while VDDD stays up and the sequencer stays
in ON. The settled value is OUT's mean over the 1 ms before the drop, which lies within 0.3 mV
of the DC solve of the ON state at every corner (overload table below). The recovery is timed
from the middle of VDDA's rising edge, and the record runs on for 1985 ms after it. READY
stays high throughout, because the sequencer cannot see VDDA (the post script fails
otherwise).

.. Printed by tools/record_tables.py from ``make supply-drop`` on commit 74c3019-dirty
   at tt, slow_cold, fast_hot, slow_hot, fast_hot_wcs,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT before the drop (V)
     - OUT's spread over the 1 ms before (mV)
     - Largest error (mV)
     - VDDA's return to OUT within 1 mV (ms)
     - Error at the record's end (mV)
   * - tt
     - 0.6674
     - 0.038
     - -534.5
     - 2.31
     - -0.075
   * - slow_cold
     - 0.6943
     - 0.011
     - -523.4
     - 7.44
     - +0.043
   * - fast_hot
     - 0.6242
     - 0.094
     - -574.4
     - 189.16
     - -0.152
   * - slow_hot
     - 0.6364
     - 0.013
     - -519.8
     - 8.52
     - -0.036
   * - fast_hot_wcs
     - 0.5453
     - 0.152
     - -500.0
     - 218.16
     - -0.333

While VDDA is off, OUT falls by 0.50 to 0.57 V. It is back within 1 mV 2.3 ms after VDDA returns at
tt and 7.4 and 8.5 ms after at slow_cold and slow_hot, but 189 ms at fast_hot and 218 ms at
fast_hot_wcs. REF's bypass stays open in ON, so after the drop REF can only come back through the
pseudo-resistor, whose time constant is 0.07 s at ff and 70 C; at ss the leakage that empties REF
while VDDA is off is far smaller (REF itself was not recorded, so this is inferred from OUT). At
the end of the 2 s record OUT is within 0.33 mV of its level before the drop at every corner.
READY stays high all the while, so samples taken within about 220 ms of the supply's return can
be off by more than 1 mV with nothing to mark them. Only a 1 ms drop was run. The runs started on
commit d242f97 and the later ones on d0ca856, which changes only the operating point's start; the
target read the commit when it printed the table, and 74c3019 changes the logic bench's model and
documents only.

Wake-up over 2 s
~~~~~~~~~~~~~~~~

A drift of REF after READY would move OUT, so the wake-up rows judge OUT against a DC solve of the
ON state rather than the record's end. The wakeup_long bench runs the wakeup bench's deck with its
record carried on to 2 s after EN (record_stop at 2.001 s), in steps of at most 14 us
(record_step), at slow_cold, where REF charges slowest, and at fast_hot, where it leaks most. The
last exit is the last time OUT leaves 1 mV of the ON state's value over the whole record, so a
margin above zero means that OUT stayed within 1 mV from READY to 2 s. The runs started on commit
d242f97, and the target read the commit when it printed the table; e3e0848 changes documents and
signoff/pending only.

.. Printed by tools/record_tables.py from ``make wakeup-long`` on commit e3e0848-dirty
   at slow_cold, fast_hot,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT's last exit from 1 mV, from EN (ms)
     - READY from EN (ms)
     - READY's margin (ms)
     - OUT's error at 2 s (mV)
     - REF at RELEASE against ON (mV)
   * - slow_cold
     - 3.76
     - 9.31
     - +5.55
     - +0.009
     - -0.085
   * - fast_hot
     - 6.16
     - 9.31
     - +3.15
     - +0.013
     - +0.002

At both corners OUT stays within 1 mV of its ON state from READY to the end of the 2 s record, and
its error at 2 s is at most 0.013 mV, since REF's pole near 2 Hz lets REF settle to its leakage
offset within a second. REF starts RELEASE 0.085 mV under DIV's ON-state value at slow_cold and
0.002 mV over it at fast_hot. A run takes about 22 minutes of analysis (1341 s at slow_cold).

Input overload
~~~~~~~~~~~~~~

The overload bench starts from the ON state with the static controls of the ac bench, and its
operating point gives the settled OUT. At 1 ms the input steps 300 mV above or below VCM in
10 us, is held there for 50 ms and returns in 10 us. The recovery is timed from the middle of
the input's return, and the record runs on for 60 ms after it.

.. Printed by tools/record_tables.py from ``make overload`` on commit d242f97-dirty (documents changed only)
   at tt, slow_cold, fast_hot, slow_hot, fast_hot_wcs,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input against VCM (mV)
     - Settled OUT, DC solve (V)
     - Largest error (mV)
     - Input's return to OUT within 1 mV (ms)
   * - tt
     - -300
     - 0.6673
     - -299.1
     - 15.74
   * - tt
     - +300
     - 0.6673
     - +306.0
     - 16.03
   * - slow_cold
     - -300
     - 0.6943
     - -291.5
     - 17.94
   * - slow_cold
     - +300
     - 0.6943
     - +307.9
     - 18.31
   * - fast_hot
     - -300
     - 0.6240
     - -301.2
     - 13.56
   * - fast_hot
     - +300
     - 0.6240
     - +306.5
     - 14.24
   * - slow_hot
     - -300
     - 0.6363
     - -281.5
     - 13.22
   * - slow_hot
     - +300
     - 0.6363
     - +307.7
     - 13.54
   * - fast_hot_wcs
     - -300
     - 0.5450
     - -283.3
     - 16.32
   * - fast_hot_wcs
     - +300
     - 0.5450
     - +306.2
     - 17.52

The slowest recovery is 18.3 ms, at slow_cold with the input above VCM, and fast_hot_wcs, the
corner of the lowest cutoff, takes 17.5 ms. At tt it takes 15.7 and 16.0 ms. For comparison, an
ideal second-order Butterworth lowpass at the corner's cutoff needs 11.4 ms at tt, 12.6 ms at
slow_cold and 13.2 ms at fast_hot_wcs to come within 1 mV of a 300 mV step (computed from its
step response), so the macro takes 3 to 6 ms longer than a linear filter would. An artefact
that saturates the front end for 50 ms leaves the channel outside 1 mV for up to 18.3 ms after
it ends.
