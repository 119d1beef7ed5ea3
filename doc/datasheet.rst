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
     - filter input, DC at VCM, from a source of up to 100 kOhm
   * - OUT
     - output
     - filter output for a 1 pF sampling capacitor, one PMOS Vsg (about 0.27 V) above the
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
     - every branch open; C1 and C2 on VCM, and VCM and OUT clamped to VSS
   * - CHARGE
     - 1
     - 0
     - 1
     - 0
     - 48 (1.46 ms)
     - bias on; the boosted buffer charges C1 and C2 to VCM
   * - SETTLE_FAST
     - 1
     - 1
     - 1
     - 0
     - 32 (0.98 ms)
     - capacitors released, buffer still boosted
   * - SETTLE
     - 1
     - 1
     - 0
     - 0
     - 192 (5.86 ms)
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

CHARACTERISTICS_TABLE

Notes for the ADC
-----------------

The output noise in the table is band-limited to 250 Hz. The ADC's 1 pF sampling capacitor also
holds the output follower's wideband noise, about n kT/C, near 70 uVrms, which no row of the
table includes. It is set by the sampling capacitor and must be budgeted by the ADC's designer.
