# fusedlowpass

fusedlowpass is the lowpass stage of a wearable ECG/EEG channel, built as a power-gated analog
hard macro on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It is a 100 Hz
second-order Butterworth lowpass made of four PMOS source-coupled-pair followers in a
subthreshold gm-C biquad, after "A 1.5 V, 50 nA, 100 Hz, 73 dB-DR, Subthreshold Lowpass Filter
for EEG/ECG Recording" (sections II and III). It runs from 1.08 to 1.32 V over 0 to 70 C, takes
about 260 nW at 1.2 V, and a SystemVerilog sequencer brings it from power-down to a settled
output within a few milliseconds.

## Block diagram

```
 VDDA ──► switch_bank ──► VDDG (gated rail) ─┬──────────────┬───────────────┬──────────────┐
          header, level shifters,            │              │               │              │
          precharge gates, clamps            ▼              ▼               ▼              ▼
             ▲  BIAS_ON RELEASE BOOST    bias_tree ──► biquad_core ──► output_follower ──► OUT (1 pF)
             │                           IBIAS pin     4 x scp_transconductor
 EN, CLK ► wake_sequencer (VDDD)                       C1 = 300 pF, C2 = 150 pF
             └──► READY                                  ▲ precharge of VA, VB, VO
                                          midrail_buffer ┴──► VCM (VDDA/3, boosted output stage)
 IN (from VCM through 100 kOhm) ──► biquad_core
```

The core's followers each have one gate on their own output. XIN drives VA from IN and XOUT
drives VO from VA, with C1 from VO to ground. XREP and XC2 copy VO onto VB, and C2 hangs between
VA and VB, so no follower carries the currents of both capacitors. Each follower is a quad of
PMOS devices on one tail with NMOS mirror loads, so its sinks are copies of its own free drains
and the tail's noise cancels.

## Results

RESULTS_TABLE

## Commands

On a fresh machine of this kind (the tools listed below and the IHP kit in `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, builds the sequencer for co-simulation, and runs every bench of the whole macro once at the typical corner, printing its figures |
| `make check` | the same set-up, the unit tests of the measurement package, then `signoff run` on every configuration in `signoff/`, the open items and each bench's analysis time; `.ci/run` calls it |

`signoff` is the project's sign-off tool and must be installed. It judges the benches against
the locked limits in `signoff/fusedlowpass.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then a run ends with `SIGNOFF OPEN`, and
`signoff/pending` lists every row, cell and fault that is still open, with its reason.

The project also uses ngspice 45, Icarus Verilog and NumPy.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per file: the leaves scp_transconductor, bias_mirror, midrail_buffer, output_follower and switch_bank, and the parents bias_tree, biquad_core and fusedlowpass |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one per bench of `signoff/fusedlowpass.toml`, and shared sources in `benches/common/` |
| `python/fusedlowpass_measure/` | THD, settling and tone-gain measurements that the benches run as post scripts |
| `tests/` | unit tests (`tests/python/`), their input files (`tests/cases/`) and the planted fault (`tests/faults/`) |
| `tools/` | the abstol study and the analysis-time table of CI |
| `doc/` | design review, design failures, tolerance study, datasheet |
