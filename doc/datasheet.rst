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

The figures come from one run of ``.ci/run`` on a clean clone of commit 64df5a0 and are all
from the schematic, since no cell is drawn yet. Typical is tt at 1.2 V and 27 C. Minimum and
maximum are taken over tt, slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C) and
slow_hot (ss, 1.08 V, 70 C), and over the mismatch samples where the table says so. The bench
drives IN from VCM through 100 kOhm and loads OUT with 1 pF.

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
     - 91.6
     - 98.0
     - 113.8
     - Hz
     - 80 to 120, ac bench
   * - -3 dB cutoff, 20 mismatch samples at slow_cold and at fast_hot
     - 90.3
     -
     - 94.7
     - Hz
     - 80 to 120
   * - Gain at 20 Hz after wake-up
     - -0.029
     - 0.013
     - 0.035
     - dB
     - -0.5 to 0.5, function bench with the sequencer
   * - 20 Hz gain over 1 kHz gain after wake-up
     - 50.1
     - 61.2
     -
     - dB
     - at least 34, function bench
   * - Output noise, 0.5 to 250 Hz
     - 17.8
     - 18.7
     - 20.2
     - uVrms
     - at most 40, noise bench
   * - THD at 70 mVrms, 20 Hz
     - 0.15
     - 0.33
     - 0.44
     - %
     - at most 1, thd bench, steady state
   * - Active VDDA power
     -
     - 256.8
     -
     - nW
     - at most 350, tt only
   * - Power-down VDDA current
     -
     -
     - 2.39
     - nA
     - at most 10, fast_hot with VDDD at 1.08 and 1.32 V
   * - Buffer phase margin, normal, charging and after release
     - 61.3
     -
     -
     - deg
     - at least 45, stability bench, VCM bare and with 5 pF
   * - Supply rejection at 50 Hz
     - 9.68
     - 9.83
     - 9.93
     - dB
     - stretch goal of 40, not met
   * - Output offset, V(OUT) minus V(VCM), one sigma
     -
     - 0.39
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

.. figure:: plots/frequency_response.png

   Frequency response at tt, schematic (ac bench, drawn by ``make plots``)

Above the notch near 1 kHz the stop band flattens at -46 to -49 dB up to 10 kHz at tt (ac bench
of ``make plots``, schematic, same circuits as the run above). The gate capacitance of the pair devices feeds the input forward to the output
there, and near 1 kHz that path cancels the biquad's own response, which gives the notch. A
channel that needs more attenuation above 2 kHz must add a pole ahead of the ADC.

.. figure:: plots/wakeup.png

   Wake-up from power-down at tt, schematic (wakeup bench, drawn by ``make plots``)

The noise bench's post script splits the output noise power by block and device kind. At tt
(the same run, schematic) the shares are 41 % for the core's PMOS pairs,
16 % for its NMOS mirror stacks, 27 % for the mid-rail buffer (15 % from its resistor divider),
7 % for the bias tree, 5 % for the output follower and 4 % for the bench's IBIAS mirror.
Flicker noise makes up 20 % of the total.

Wake-up
-------

During CHARGE the precharge buffer, a unity-gain amplifier with its input on IN, drives VA and
VO through the precharge gates, so C1 starts at the input's own level rather than at VCM. VB's
gate stays open, and XC2 brings C2 to the core's own offset from VO. The buffer's gate on IN
draws no DC current, its tail is switched on only while BOOST is high and RELEASE is low, and
outside CHARGE its output is held at IN, so that the open gates see only the followers' offsets.
In power-down its output is pulled to VSS and holds VA, VB and VO there through the gates.

READY rises 282 clock cycles (8.69 ms) after EN is seen high. SETTLE was set from the slowest
wake-up in the runs below, 8.19 ms at slow_cold over 8 mismatch samples. The figures are from
the schematic, from ``signoff sim signoff/fusedlowpass.toml BENCH --corner CORNER`` on the
commit that sets SETTLE to 202 cycles. The wake-up runs take the input at VCM through 100 kOhm
unless the table gives an offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, EN to OUT within 1 mV (ms)
     - READY after EN (ms)
     - READY minus wake-up (ms)
   * - tt
     - 7.15
     - 8.69
     - 1.54
   * - slow_cold
     - 7.94
     - 8.69
     - 0.75
   * - fast_hot
     - 6.42
     - 8.69
     - 2.27
   * - slow_hot
     - 6.58
     - 8.69
     - 2.11
   * - fast_hot_wcs
     - 7.14
     - 8.69
     - 1.55
   * - slow_cold, 8 mismatch samples
     - 7.87 to 8.19
     - 8.69
     - 0.50 to 0.82
   * - fast_hot_wcs, 8 mismatch samples
     - 6.95 to 7.31
     - 8.69
     - 1.38 to 1.73
   * - slow_cold, input 20 mV below and above VCM
     - 7.94 and 7.95
     - 8.69
     - 0.75 and 0.74
   * - fast_hot_wcs, input 20 mV below and above VCM
     - 7.11 and 7.17
     - 8.69
     - 1.58 and 1.52

The wake-up holds over an input DC range of at least 100 mV either side of VCM. At
fast_hot_wcs (wakeup_offset bench with ``--at input_offset=-0.1,-0.05,0.05,0.1``, schematic)
it is 7.00, 7.07, 7.20 and 7.26 ms for the input 100 and 50 mV below and 50 and 100 mV above
VCM. Wider offsets were not run. The precharge buffer's own offset is within 0.7 mV over 0.26
to 0.56 V at its input (dc run of the buffer alone, fast_hot_wcs and slow_cold).

The precharge buffer's phase margin is 90.5 to 91.9 degrees at the five corners, near 4 kHz
(stability bench). It costs nothing in the ON state: the active power at tt is 256.8 nW as
before (power bench), and the power-down current at fast_hot is 2.46 nA with VDDD at 1.08 and
1.32 V (powerdown bench). The whole macro after wake-up gives 0.013 dB at 20 Hz and 62.4 dB of
rejection at 1 kHz at tt, and -0.044 dB and 49.4 dB at fast_hot_wcs (function bench).

Notes for the ADC
-----------------

The output noise in the table is band-limited to 250 Hz. The ADC's 1 pF sampling capacitor also
holds the output follower's wideband noise, about n kT/C, near 70 uVrms by hand estimate and not simulated, which no row of the
table includes. It is set by the sampling capacitor and must be budgeted by the ADC's designer.
