fusedlowpass datasheet
======================

fusedlowpass is a second-order Butterworth lowpass with a 98 Hz cutoff for the ECG/EEG channel
of a wearable sensor. It takes the front-end amplifier's output, referred to the VCM pin it
provides, and drives the 1 pF sampling capacitor of the ADC. A wake-up sequencer on the digital
supply switches it on and off.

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
       from a PMOS diode inside the macro; the pin sits about two Vsg below VDDA
   * - IN
     - input
     - filter input, DC within 100 mV of VCM (see Wake-up), from a source of up to 100 kOhm
   * - OUT
     - output
     - filter output for a 1 pF sampling capacitor, one PMOS Vsg (267 mV mean at tt in the run below) above the
       core output
   * - VCM
     - output
     - mid-rail reference, VDDA/3, for the front end; no DC load
   * - BIAS_ON, RELEASE, BOOST
     - input
     - controls from the sequencer at VDDD levels, all low in power-down

The sequencer has CLK (32.768 kHz), RST_N, EN and READY on VDDD, which may lie anywhere in 1.08
to 1.32 V independently of VDDA. EN is synchronised in two flops. EN must be low whenever VDDA
is off, because the sequencer cannot see VDDA, and a supply that returns with EN high finds the
core without its precharge.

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
     - 48 (1.46 ms)
     - bias on; the precharge buffer copies IN onto VA and VO through the gates, XC2 charges C2
       to the core's own offset, and the boosted mid-rail buffer brings up VCM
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
     - 202 (6.16 ms)
     - normal operation, READY held back
   * - ON
     - 1
     - 1
     - 0
     - 1
     - until EN falls
     - normal operation

Characteristics
---------------

The figures come from one run of ``.ci/run`` on a clean clone of commit 90ebe62. The two drawn
cells, scp_transconductor and bias_mirror, are simulated extracted from their layout
(capacitance only) with the schematic capacitors, and every other block from its schematic.
Typical is tt at 1.2 V and 27 C. Minimum and maximum are taken over tt, slow_cold (ss, 1.08 V,
0 C, passives wcs), fast_hot (ff, 1.32 V, 70 C, bcs), slow_hot (ss, 1.08 V, 70 C, bcs) and
fast_hot_wcs (ff, 1.08 V, 70 C, wcs), and over the mismatch samples where the table says so.
The bench drives IN from VCM through 100 kOhm and loads OUT with 1 pF.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit and condition
   * - -3 dB cutoff
     - 87.3
     - 100.5
     - 111.5
     - Hz
     - 80 to 120, ac bench
   * - -3 dB cutoff, slow_hot and fast_hot_wcs at 1.08 and 1.32 V, 0 and 70 C
     - 87.3
     -
     - 113.3
     - Hz
     - 80 to 120
   * - -3 dB cutoff, 20 mismatch samples at each corner but tt
     - 86.0
     -
     - 113.1
     - Hz
     - 80 to 120
   * - Highest gain from 1 to 10 kHz
     -
     - -44.6
     - -43.3
     - dB
     - ac bench, near 1.9 kHz
   * - Gain at 20 Hz after wake-up
     - -0.031
     - 0.013
     - 0.041
     - dB
     - -0.5 to 0.5, function bench with the sequencer
   * - 20 Hz gain over 1 kHz gain after wake-up
     - 50.0
     - 58.8
     -
     - dB
     - at least 34, function bench
   * - Output noise, 0.5 to 250 Hz
     - 20.7
     - 21.7
     - 23.5
     - uVrms
     - at most 40, noise bench
   * - THD at 70 mVrms, 20 Hz
     - 0.17
     - 0.31
     - 0.48
     - %
     - at most 1, thd bench, steady state
   * - THD at 70 mVrms, 20 Hz, fast_hot_wcs at 0 C
     -
     -
     - 0.58
     - %
     - at most 1
   * - Dynamic range, output at 1 % THD (20 Hz) over output noise, 0.5 to 250 Hz
     - 74.6
     - 76.0
     - 77.5
     - dB
     - at least 62 (stretch 70), Verilog-A model fitted at each corner, model bench on commit
       ee0081f (doc/model.rst)
   * - Model cutoff against the transistors' cutoff
     -
     - 0.19
     - 1.11
     - %
     - at most 5, same runs
   * - Active VDDA power
     -
     - 259.1
     -
     - nW
     - at most 350, tt only
   * - Power-down VDDA current
     -
     -
     - 2.46
     - nA
     - at most 10, fast_hot with VDDD at 1.08 and 1.32 V
   * - Mid-rail buffer phase margin, normal, charging and after release
     - 67.1
     -
     -
     - deg
     - at least 45, stability bench, VCM bare and with 5 pF
   * - Precharge buffer phase margin
     - 90.6
     -
     -
     - deg
     - at least 45, stability bench
   * - Supply rejection at 50 Hz, VDDA to OUT
     - 9.72
     - 9.80
     - 10.00
     - dB
     - stretch goal of 40, not met
   * - Supply rejection at 50 Hz, VDDA to OUT against VCM
     - 11.1
     - 12.2
     - 13.1
     - dB
     - psrr bench, no limit
   * - Output offset, V(OUT) minus V(VCM), one sigma
     -
     - 0.50
     -
     - mV
     - 20 samples at tt, untrimmed, about a mean of 267 mV
   * - VCM
     -
     - 0.400
     -
     - V
     - VDDA/3, power bench

The mean output offset is the output follower's Vsg. The ADC should therefore take VCM plus
that shift as its reference, or be calibrated. The supply rejection is low because VCM is
VDDA/3 and the input is referred to VCM, so a third of any VDDA ripple reaches the output.
Taking OUT against VCM does not help much. IN carries the ripple through the filter, which
at 50 Hz shifts its phase by about 45 degrees, so OUT and VCM no longer move together.

The noise bench's post script splits the output noise power by block and device kind. At tt
(same run) the shares are 31 % for the core's PMOS pairs, 12 % for its NMOS mirror stacks,
28 % for the bias tree (mostly the PMOS diodes on VTAIL and VPFIX), 20 % for the mid-rail
buffer (11 % from its resistor divider), 4 % for the output follower and 5 % for the bench's
IBIAS mirror. Flicker noise makes up 32 % of the total.

.. figure:: plots/frequency_response.png

   Frequency response at tt, drawn cells extracted (ac bench, drawn by ``make plots`` on commit 90ebe62)

Above the notch near 1 kHz the stop band rises to its highest gain near 1.9 kHz, -44.6 dB at tt
and -43.3 dB at fast_hot (ac bench, same run as the table), and stays below it up to 10 kHz. The gate capacitance of the pair devices feeds the input forward to the output
there, and near 1 kHz that path cancels the biquad's own response, which gives the notch. A
channel that needs more attenuation above 2 kHz must add a pole ahead of the ADC.

.. figure:: plots/wakeup.png

   Wake-up from power-down at tt, drawn cells extracted (wakeup bench, drawn by ``make plots`` on commit 90ebe62)

Wake-up
-------

During CHARGE the precharge buffer, a unity-gain amplifier with its input on IN, drives VA and
VO through the precharge gates, so C1 starts at the input's own level rather than at VCM. VB's
gate stays open, and XC2 brings C2 to the core's own offset from VO. The buffer's gate on IN
draws no DC current, its tail is switched on only while BOOST is high and RELEASE is low, and
outside CHARGE its output is held at IN, so that the open gates see only the followers' offsets.
In power-down its output is pulled to VSS and holds VA, VB and VO there through the gates.

READY rises 282 clock cycles (8.69 ms) after EN. The figures below are from the same
``.ci/run`` as the characteristics, with the wake-up runs taking the input at VCM through
100 kOhm unless the table gives an offset. SETTLE (202 cycles) was set while the bias chain
was being repaired, from the slowest wake-up then, and now leaves at least 2.38 ms between the
settled output and READY.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, EN to OUT within 1 mV (ms)
     - READY minus wake-up (ms)
   * - tt
     - 5.22
     - 3.47
   * - slow_cold
     - 6.15
     - 2.54
   * - fast_hot
     - 4.55
     - 4.14
   * - slow_hot
     - 5.44
     - 3.25
   * - fast_hot_wcs
     - 5.05
     - 3.64
   * - slow_cold and fast_hot_wcs, 8 mismatch samples each
     - 4.90 to 6.31
     - 2.38 to 3.79
   * - slow_cold and fast_hot_wcs, input 20 mV below and above VCM
     - 4.97 to 6.26
     - 2.43 to 3.72

The wake-up holds over an input DC range of at least 100 mV either side of VCM. With the
wakeup_offset bench at ``--at input_offset=-0.1,-0.05,0.05,0.1`` on commit 90ebe62 (drawn
cells extracted) it is 5.51, 5.27, 4.88 and 4.78 ms at fast_hot_wcs, and 6.61 and 5.65 ms at
slow_cold for 100 mV below and above VCM. Wider offsets were not run. The precharge buffer's
own offset is within 0.7 mV over 0.26 to 0.56 V at its input (dc run of the buffer alone,
fast_hot_wcs and slow_cold, schematic).

The precharge buffer costs nothing in the ON state, since its tail is open there, and
its phase margin is at least 90.6 degrees (stability bench, same run).

Notes for the ADC
-----------------

The output noise in the table is band-limited to 250 Hz. The ADC's 1 pF sampling capacitor also
holds the output follower's wideband noise, about n kT/C, near 70 uVrms by hand estimate and not simulated, which no row of the
table includes. It is set by the sampling capacitor and must be budgeted by the ADC's designer.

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
