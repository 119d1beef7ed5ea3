# fusedlowpass

fusedlowpass is the lowpass stage of a wearable ECG/EEG channel, built as a power-gated analog
hard macro on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It is a 100 Hz
second-order Butterworth lowpass made of four PMOS source-coupled-pair followers in a
subthreshold gm-C biquad, after "A 1.5 V, 50 nA, 100 Hz, 73 dB-DR, Subthreshold Lowpass Filter
for EEG/ECG Recording" (sections II and III). It runs from 1.08 to 1.32 V over 0 to 70 C, takes
269 nW at 1.2 V (see Results), and a SystemVerilog sequencer brings it from power-down to a settled
output within a few milliseconds. Every MOS is an sg13_lv device, and a unit test reads every cell
to keep it so. Its VCM is a third of the supply filtered by a servoed pseudo-resistor into 36 pF,
and OUT rejects ripple at 50 Hz on either supply by at least 45 dB (see Results).

## Block diagram

```
 VDDA ──► switch_bank ──► VDDG (gated rail) ─┬──────────────┬───────────────┬──────────────┐
          header, level shifters,            │              │               │              │
          precharge gates, clamps            ▼              ▼               ▼              ▼
             ▲  BIAS_ON RELEASE BOOST    bias_tree ──► biquad_core ──► output_follower ──► OUT (1 pF)
             │                           IBIAS pin     4 x scp_transconductor
 EN, CLK ► wake_sequencer (VDDD)                       C1 = 295 pF, C2 = 148 pF
             └──► READY                                  ▲ precharge of VA, VO (CHARGE only)
                                        precharge_buffer ┘◄── IN (gated copy, no DC current)
                                          midrail_buffer ───► VCM (VDDA/3 filtered near 2 Hz, boosted output stage)
 IN (from VCM through 100 kOhm) ──► biquad_core
```

The core's followers each have one gate on their own output. XIN drives VA from IN and XOUT
drives VO from VA, with C1 from VO to ground. XREP and XC2 copy VO onto VB, and C2 hangs between
VA and VB, so no follower carries the currents of both capacitors. Each follower is a quad of
PMOS devices on one tail with NMOS mirror loads, so its sinks are copies of its own free drains
and the tail's noise cancels.

At wake-up the precharge buffer, a gated unity-gain copy of IN, charges VA and VO to the
input's level during CHARGE, while XC2 charges C2 to the core's own offset. The wake-up then
does not depend on where the input's DC sits.

## Results

Every figure below was read from one run of `.ci/run` (`make check`) on a clean clone of commit
9f62904, with an empty HOME and the project's shared lock beside the clone, so that run's lock
check compared it and passed. All three configurations ended in `SIGNOFF PASS`. The transistor
figures come from the extracted layout of scp_transconductor and bias_mirror (capacitance only)
with every other block from its schematic and the schematic capacitors. The model rows come from
the Verilog-A model that the model bench fits from block runs at the same corner. The corners are
tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs), fast_hot (ff, 1.32 V, 70 C, bcs),
slow_hot (ss, 1.08 V, 70 C, bcs) and fast_hot_wcs (ff, 1.08 V, 70 C, wcs). `doc/datasheet.rst`
gives each figure at each corner.

| Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|
| -3 dB cutoff, extracted core | 80 to 120 Hz | 100.6 Hz | 87.4 Hz (fast_hot_wcs) and 111.4 Hz (slow_hot) | met |
| cutoff at the crossings (slow_hot and fast_hot_wcs at 1.08 and 1.32 V, 0 and 70 C) | 80 to 120 Hz | | 87.4 to 113.4 Hz | met |
| cutoff, 20 mismatch samples at each corner but tt | 80 to 120 Hz | | 85.6 Hz (fast_hot_wcs) to 113.4 Hz (slow_hot) | met |
| cutoff, 20 mismatch samples at ss, 1.32 V, 0 C, passives bcs | 80 to 120 Hz | | 110.4 to 115.8 Hz, every sample solved | met |
| output noise, 0.5 to 250 Hz | at most 40 uVrms | 25.4 uVrms | 28.1 uVrms (slow_hot) | met |
| THD at 70 mVrms, 20 Hz | at most 1 % | 0.31 % | 0.47 % (slow_cold) | met |
| THD at the crossings (fast_hot_wcs at 0 and 70 C) | at most 1 % | | 0.58 % (0 C) | met |
| dynamic range, model: output at 1 % THD over output noise | at least 62 dB | 73.5 dB | 72.2 dB (slow_cold) | met |
| dynamic range, stretch | at least 70 dB | 73.5 dB | 72.2 dB (slow_cold) | met |
| dynamic range, aim of the filtered reference | at least 76 dB | 73.5 dB | 72.2 dB (slow_cold); 75.0 dB at best (slow_hot) | missed, pending |
| model cutoff against the transistors' | at most 5 % | 0.72 % | 1.75 % (slow_hot) | met |
| model gain at 20 Hz against the transistors' | at most 0.05 dB | 0.0052 dB | 0.0080 dB (slow_cold) | met |
| active analog power | at most 350 nW | 269.1 nW | (tt only) | met |
| power-down VDDA current | at most 10 nA | | 2.52 nA (fast_hot, VDDD 1.08 and 1.32 V) | met |
| supply rejection at 50 Hz, VDDA to OUT | at least 40 dB (stretch) | 57.4 dB | 45.2 dB (slow_cold) | met |
| rejection of 10 mV at 50 Hz on VSS, OUT against VSS | at least 40 dB | 57.9 dB | 45.4 dB (slow_cold) | met |
| REF at RELEASE against DIV's ON state | within 0.1 mV | -0.002 mV | -0.085 mV (slow_cold) | met |
| REF at READY against DIV's ON state | within 0.3 mV | -0.008 mV | -0.084 mV (slow_cold) | met |
| REF at the wake-up record's end against DIV's ON state | within 0.3 mV | -0.008 mV | -0.082 mV (slow_cold) | met |
| REF's offset from the divider by leakage | within 0.2 mV | 0.038 mV | 0.102 mV (fast_hot) | met |
| IBIAS sink's headroom beyond 4 U_T, VDDA 1.08 and 1.32 V | at least 0 mV | 81.2 mV | 24.8 mV (fast_hot and fast_hot_wcs, 1.08 V) | met |
| VCM's own noise at OUT, 0.5 to 250 Hz | at most 5 uVrms (stretch) | 16.4 uVrms | 18.3 uVrms (slow_hot); 15.4 uVrms at best (slow_cold) | missed, pending |
| fixed bias line's share of OUT's noise power | at most 10 % (stretch) | 20.1 % | 21.3 % (fast_hot_wcs); 19.3 % at best (fast_hot) | missed, pending |
| wake-up, EN to OUT within 1 mV of the ON state's DC solve | at most 10 ms | 5.52 ms | 6.77 ms (fast_hot_wcs) | met |
| wake-up, 8 mismatch samples at slow_cold and fast_hot_wcs | at most 10 ms | | 6.86 ms | met |
| wake-up, input 20 mV above and below VCM, slow_cold and fast_hot_wcs | at most 10 ms | | 6.78 ms | met |
| READY minus wake-up, every wake-up run above | at least 0 ms | 3.78 ms | 2.45 ms (mismatch sample) | met |
| EN low for one clock in SETTLE: lowest pin against VSS | at least -10 mV | | -7.16 mV (slow_cold) | met |
| EN low for one clock in SETTLE: highest pin against VDDA | at most 10 mV | | -151.9 mV (fast_hot_wcs) | met |
| EN low for one clock in SETTLE: wake-up from the second edge | at most 10 ms | | 6.67 ms, READY 2.64 ms after it | met |
| whole macro after wake-up, gain at 20 Hz | -0.5 to 0.5 dB | 0.013 dB | 0.039 dB (slow_cold) | met |
| whole macro after wake-up, 20 Hz over 1 kHz | at least 34 dB | 59.0 dB | 50.1 dB (fast_hot_wcs) | met |
| mid-rail buffer phase margin, normal | at least 45 deg | 100.4 deg | 82.1 deg (fast_hot) | met |
| mid-rail buffer phase margin, boost while charging | at least 45 deg | 76.0 deg | 73.9 deg (slow_hot) | met |
| mid-rail buffer phase margin, boost after release | at least 45 deg | 76.0 deg | 74.0 deg (slow_hot) | met |
| precharge buffer phase margin | at least 45 deg | 90.7 deg | 90.4 deg (fast_hot) | met |
| follower sinks over the currents they copy (bias bench) | 0.95 to 1.05 | | 0.964 (fast_hot, 1.32 V) | met |
| sequencer bench, failed checks (RTL and gate netlist) | 0 | 0 | | met |
| sequencer outputs unknown after reset (RTL and gate netlist) | 0 | 0 | | met |
| routing violations after the stock flow | 0 | 0 | | met |
| worst setup and hold slack, slow and fast, 5 % derate | at least 0 ns | | 9.41 ns setup (slow), 0.135 ns hold (fast) | met |
| output offset, one sigma of 20 samples | reported | 0.62 mV | | measured |

Every MOS of the cells is sg13_lv, which a unit test checks by reading each cell (it is shown
failing on a thick-oxide case in `tests/cases/`). The reference holds its filtered node with a
thin-oxide NMOS pair whose drains cascodes hold near REF, and a servoed pseudo-resistor of short
units into 36 pF. REF's filter alone passes 50 Hz 35 to 41 dB below VDDA, and the buffer's own
error at 50 Hz is of the same size and near opposite phase, so VCM moves 45 to 64 dB below VDDA.
Away from 50 Hz the rejection is lower, about 10 dB at 1 Hz and, for OUT against VCM, near 0 dB
from 10 to 200 kHz (`make psrr-sweep`, datasheet). The design review's findings R43 to R51 and
the attempts that led here are in `doc/design_review.rst` and `doc/failures.rst`. The thick-oxide
reference of commit 7a9ad8a gave 45.7 dB at slow_cold with devices outside the specification's set.

The three planted faults were each caught in the same run: swapped capacitors by the cutoff
row, C2's plates on ground by the model's cutoff agreement, and a SETTLE count loaded one
cycle long by the sequencer bench. The swapped quad gates of scp_transconductor were caught by
its LVS. `signoff/pending` lists the three open stretch rows, VCM's noise, the bias line's
noise share and the 76 dB aim of the dynamic range, the 1 mV aim of OUT's shift under 50 mV of
50 Hz on VDDA (2.73 mV at slow_cold, `make ripple-record`), each with its reason and its
recorded attempts in `doc/failures.rst`, and the leaves and macros not drawn or built yet. READY
comes 302 clock cycles after the sequence starts, 9.31 ms after EN at most, which holds within
10 ms for a clock up to 7 % slow. The offset row is the one-sigma spread of V(OUT) minus V(VCM)
over the samples; its mean is the output follower's Vsg. The run took 3954 s of ngspice and
command analysis time in all (223 unit tests first), the longest benches being wakeup (21 runs,
1559 s), function (5 runs, 670 s) and ac (113 runs, 630 s), and the whole of `.ci/run` took 11
minutes 55 seconds of wall time on 8 cores, which it shared throughout with records outside CI,
so both figures read high. A later run on a clean clone of commit 74c3019, which changes the
logic bench's model of the macro (its settling time, from this run's slowest wake-up) and
documents, ended in `SIGNOFF PASS` for all three configurations too, printed the same table at
every corner (tools/datasheet_tables.py on both runs) and took 2458 s of analysis and 8 minutes
6 seconds of wall time on 8 cores, shared for its first minutes with a record outside CI.
A run on a clean clone of commit 8cfa082, which moves constants in the model's fit, alone on the
machine, ended in `SIGNOFF PASS` for all three configurations with the same table and took
1976 s of analysis and 6 minutes 23 seconds of wall time on 8 cores, against the budget of
10,800 s.
`doc/corners.rst` keeps the cutoff's spread budget and the table of
`make crossings` (made on an earlier design and not run again), and `doc/model.rst` the model,
its fit and its sweeps.

## Drawn cells

scp_transconductor and bias_mirror are drawn by `layout/draw_core.py` (`make layout`), which
places the kit's PCells and draws the wiring on Metal1 and Metal2 into `build/gds/`. Every
PMOS of both cells is the 2 um by 20 um unit of the tails, except the quad, whose 8 um by 80 um
devices are each drawn as two parallel rows of 4 um by 80 um. The schematic keeps XMA to XMD
at 8 um, because LVS merges the two rows of each device.

In scp_transconductor the quad's rows run A B C D D C B A from the bottom (XMA to XMD), so
all four devices share one centroid, and in particular XMA and XMB, whose mismatch sets the
offset. A dummy row with gate, source and drain on T closes each end of the array. The quad
sits in one well on T with a well tie along the top, the bottom and across the middle,
between the two XMD rows. Two tail units with a dummy sit above the quad and two below,
mirrored about the same centre, each group in its own well on VDDG at least 1.8 um away
(NW.b1). Below the PMOS, each seven-high NMOS diode stack is interdigitated with the sink stack
that copies it (rows A B B A ...) under one poly sheet for the shared gate, with a substrate
tie along the top and bottom of both stacks. bias_mirror is one column of six units, dummy,
diode, copy, copy, diode, dummy, in one well with a well tie at each end, and a substrate tie
below it on its own VSS port, which the bias tree wires to its ground.

Each cell has a configuration of its own (`signoff/CELL.toml`) with one row on that block
alone. The transconductance row is set from the cutoff budget: 115 to 142 nS puts the cutoff in
88 to 108 Hz with the nominal capacitors, so 80 to 120 Hz still holds with them 10 % off either
way. The own rows below are from the same `.ci/run` on commit 9f62904, on the extracted layout
(capacitance only); the sizes, wiring capacitance and LU.b figures are from the run on commit
3e37a8a, and neither cell has changed since. Both cells end in `SIGNOFF PASS`, and in scp_transconductor the
swapped-gate fault (`tests/faults/swapped_quad_gates.patch`) is caught by LVS.

| Cell | Size | Wiring | DRC, LVS | Own row and limit | tt | slow_cold | fast_hot_wcs |
|---|---|---|---|---|---|---|---|
| scp_transconductor | 94.88 x 120.13 um, 11398 um2 | 706.9 fF | no violation, 36 devices and 6 ports match | transconductance (scp_gm bench), 115 to 142 nS | 132.0 nS | 132.0 nS | 128.9 nS |
| bias_mirror | 24.26 x 25.63 um, 622 um2 | 29.9 fF | no violation, 4 devices and 4 ports match | copy ratio (mirror_ratio bench), 0.97 to 1.03 | 0.9991 | 0.9995 | 0.9981 |

`make rules` measures LU.b and the wide-metal spacing on both cells with
`layout/rule_check.py`. In the same run the farthest N+ diffusion outside a well lies
14.30 um from a substrate tie in scp_transconductor (bias_mirror has none), and neither cell
has a wide-metal spacing violation. `make cell-plots` redraws `doc/plots/scp_transconductor.png`
and `doc/plots/bias_mirror.png`.

## Commands

On a fresh machine of this kind (the tools listed below and the IHP kit in `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, builds the sequencer for co-simulation, and runs every bench of the whole macro once at the typical corner, printing its figures |
| `make check` | the same set-up, the unit tests, the LU.b and wide-metal script on both drawn cells, then `signoff run` on every configuration in `signoff/`, the open items and each bench's analysis time; `.ci/run` calls it |
| `make layout` | draws scp_transconductor and bias_mirror into `build/gds/` (part of every build) |
| `make rules` | measures LU.b and the wide-metal spacing of both drawn cells |
| `make crossings` | runs each block's shortest bench once at the crossings of `records/records.toml`, outside CI (table in `doc/corners.rst`) |
| `make logic` | runs the sequencer's self-checking bench and reset test in Icarus, on the RTL and on a netlist that Yosys makes from it with the kit's standard cells |
| `make flow` | takes the sequencer through the stock OpenROAD flow into `build/flow` and times the routed layout at the slow and fast corners, in about a minute and a half on two threads (the flow bench runs the same script) |
| `make sampler` | records the error of a resetting 1 pF sampler against its acquisition time, outside CI (figures in the datasheet) |
| `make model-sweep` | runs the Verilog-A model from 10 to 200 mVrms at 20 Hz at every locked corner, and the thd bench at slow_cold over the same amplitudes, outside CI (table in `doc/model_sweep.rst`, curves in `doc/plots/thd_amplitude.png`) |
| `make ecg` | drives the 64 s synthetic ECG record of `tests/cases/` through the model fitted at each corner by `make model-sweep`, against an ideal 98 Hz Butterworth, outside CI (table in `doc/ecg_record.rst`) |
| `make ibias-tolerance` | sweeps IBIAS from 0.8 to 1.2 of nominal at the five locked corners and prints the datasheet's table of the cutoff against it, outside CI |
| `make supply-drop` | drops VDDA for 1 ms with VDDD up and the sequencer in ON, at the five locked corners, and prints the datasheet's recovery table, outside CI |
| `make overload` | holds the input 300 mV above and below VCM for 50 ms at the five locked corners and prints the datasheet's recovery table, outside CI |
| `make wakeup-long` | runs the wake-up with a 2 s record at slow_cold and fast_hot, so that a creep of REF after READY would show, and prints the datasheet's table, outside CI |
| `make psrr-sweep` | sweeps VDDA's rejection at OUT from 1 Hz to 1 MHz at the five locked corners and draws `doc/plots/psrr_sweep.png`, outside CI |
| `make ripple-record` | puts 50 mV of 50 Hz on VDDA for 2 s at slow_cold and fast_hot_wcs and fits OUT's final DC shift, outside CI |
| `make plots` | redraws the datasheet's curves in `doc/plots/`: ac and noise at the five corners, the wake-up at tt and the cutoff against IBIAS |

Every target first makes a virtual environment in `build/venv` from the system's `python3` and
installs NumPy and KLayout's Python module there, so a stock system Python that refuses
package installs is enough.

`signoff` is the project's sign-off tool and must be installed. It judges the benches against
the locked limits in `signoff/fusedlowpass.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then a run ends with `SIGNOFF OPEN`, and
`signoff/pending` lists every row, cell and fault that is still open, with its reason.

The project also uses ngspice 45, OpenVAF (for the model), Icarus Verilog 13, NumPy, and
OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys (its built-in `read_slang`), OpenROAD and OpenSTA on the path. The
targets that draw curves install Matplotlib into the same environment. `make tolerance`
repeats the current-tolerance study of `doc/tolerance.rst`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per file: the leaves scp_transconductor, bias_mirror, midrail_buffer, precharge_buffer, output_follower and switch_bank, and the parents bias_tree, biquad_core and fusedlowpass |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `flow/` | the sequencer's OpenROAD-flow-scripts configuration, constraints and track, routing and fill settings, the flow script and its timing script |
| `model/` | the Verilog-A model of the filter for OpenVAF (`doc/model.rst`) |
| `layout/` | the layout script of the drawn cells, the LU.b and wide-metal spacing script, and the cell plots |
| `benches/` | ngspice testbenches, one per bench of `signoff/fusedlowpass.toml`, shared sources in `benches/common/`, and the sequencer's testbenches and their script in `benches/logic/` |
| `python/fusedlowpass_measure/` | THD, settling, tone-gain, noise-share and dynamic-range measurements that the benches use, and the ideal Butterworth reference |
| `python/fusedlowpass_model/` | the model bench: block runs, the fit of the model's parameters, and the model's sweeps |
| `tests/` | unit tests (`tests/python/`), their input files and the synthetic ECG record with its generator (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `records/` | the configuration of the records outside CI: the crossings of the specification's ranges, the sampler, the IBIAS sweep, the supply drop, the overload and the 2 s wake-up |
| `tools/` | the abstol study, the analysis-time table of CI, the datasheet's plots and its table at each corner, the tables of the records outside CI, the model's amplitude sweep and the ECG record's run |
| `doc/` | design review, design failures, tolerance study, cutoff spread over corners, the model, datasheet, and its plots in `doc/plots/` (generated by `tools/plot_datasheet.py`, the drawn cells' by `layout/plot_cells.py`); `doc/characteristics.rst` is generated by `tools/datasheet_tables.py`, `doc/model_sweep.rst` by `tools/model_sweep.py` and `doc/ecg_record.rst` by `tools/ecg_record.py` |
