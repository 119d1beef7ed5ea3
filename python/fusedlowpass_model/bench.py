"""Model bench: block runs at the corner, the fit, and the fitted model against the transistor macro."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from fusedlowpass_measure import ngspice, thd
from fusedlowpass_measure.dynamic_range import amplitude_at_thd, dynamic_range_db
from fusedlowpass_measure.record import MeasureError, Parser, Record, run

from . import fit

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "model" / "fusedlowpass.va"
OSDI = "fusedlowpass_model.osdi"
INSTANCE = "fusedlowpass_fit.inc"

FREQUENCY = 20.0

# Every noise analysis runs on a linear grid whose first and last points are the band's ends
# exactly, since a decade grid from 0.5 Hz never lands on 250 Hz. 250 points (about 1 Hz apart)
# integrate within 0.001% of 5000.
NOISE_GRID = f"lin 250 {fit.NOISE_LOW:g} {fit.NOISE_HIGH:g}"

# Output rms amplitudes of the bench's sweep, wide enough to bracket 1% THD at every corner
AMPLITUDES_MV = (50, 70, 100, 140, 200, 280, 400)

# The sine starts at zero and the filter's own transient has died by 50 ms (about 20 time
# constants at 80 Hz), so THD is read over the two whole periods from 50 to 150 ms.
TRAN_STOP = 0.15
THD_START = 0.05

# P is stepped from the operating point outward in both directions, so that each sweep starts
# from a solved point.
SWEEP_SPAN = 0.15
SWEEP_STEP = 0.005

# ports' own sweeps for the output conductances, about the core's level
PORT_SPAN = 0.05
PORT_STEP = 0.01

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

MACRO_AC = """\
* model bench: the transistor macro's ac at the corner, the circuit of benches/ac.sp
.include {header}
.include {netlist}
.include {root}/benches/common/macro_on.inc
VSIG NS NREF dc 0 ac 1

.control
op
let vcm_v=v(vcm)
let core_output_v=v(xdut.vo)
print vcm_v core_output_v
ac dec 40 1 10k
let gain=db(v(out)/v(in))
meas ac passband_db find gain at=1
let edge=passband_db-3
meas ac cutoff_hz when gain=edge
meas ac gain_20hz_db find gain at={frequency}

* VCM's own noise, which the front end carries onto IN
noise v(vcm) vsig {noise_grid}
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {reference_noise} onoise_spectrum
rusage time
.endc
.end
"""

BIAS_TREE = """\
.include {header}
.include {netlist}
.include {root}/cells/bias_tree.spice

VDD VDDG 0 {{vdd}}
.include {root}/benches/common/ibias.inc
XTREE VDDG 0 IBIAS VTAIL VPFIX bias_tree
.nodeset v(vtail)={{vdd-0.38}} v(vpfix)={{vdd-0.4}}
"""

TRANSCONDUCTOR = """\
* model bench: one scp_transconductor on the bias tree, P stepped either way from O
""" + BIAS_TREE + """
* every port held at the core's operating level, P = NL + VUP - VDOWN
* VLEVEL moves P and O together at zero drive, and VX moves X alone.
XDUT VDDG 0 VTAIL P O X scp_transconductor
VLEVEL NL 0 {level}
VUP NUP NL 0 ac 1
VDOWN NUP P 0
VO O NL 0
VX X 0 {level}

* port currents as voltages, for .noise
HO NO 0 VO 1
HX NX 0 VX 1

.control
* With P above O the starved mirrors make Newton stall at some points. ngspice then falls
* back to a transient operating point, whose default 10 us leaves the mirror nodes unsettled
* and gave false states, so the fallback runs for 10 ms.
optran 1 1 1 1u 10m 0
set wr_singlescale
set wr_vecnames
dc VUP 0 {span} {step}
wrdata {up} v(p) v(o) i(vo) i(vx)
dc VDOWN 0 {span} {step}
wrdata {down} v(p) v(o) i(vo) i(vx)

* output conductances: P and O together at zero drive, then X alone
dc VLEVEL {low} {high} {port_step}
wrdata {port_o} v(o) i(vo)
dc VX {low} {high} {port_step}
wrdata {port_x} v(x) i(vx)

noise v(no) vup {noise_grid}
setplot previous
wrdata {noise_o} onoise_spectrum
noise v(nx) vup {noise_grid}
setplot previous
wrdata {noise_x} onoise_spectrum
rusage time
.endc
.end
"""

FOLLOWER = """\
* model bench: output_follower on the bias tree into the 1 pF sampling capacitor
""" + BIAS_TREE + """
XDUT VDDG 0 VPFIX IN OUT output_follower
VIN IN 0 {level} ac 1
XCL OUT 0 cap_cmim w=25.8u l=25.8u

.control
optran 1 1 1 1u 10m 0
set wr_singlescale
set wr_vecnames
dc VIN {low} {high} {step}
wrdata {dc} v(in) v(out)
noise v(out) vin {noise_grid}
setplot previous
wrdata {noise} onoise_spectrum
rusage time
.endc
.end
"""

CAPACITORS = """\
* model bench: the plates of biquad_core's C1 and C2 at the corner, each group on its own source
.include {header}
VC1 C1 0 {level} ac 1
VC2 C2 0 {level} ac 1
{plates}

.control
ac lin 3 50 200
let c1=-imag(i(vc1))/(2*pi*real(frequency))
let c2=-imag(i(vc2))/(2*pi*real(frequency))
set wr_singlescale
set wr_vecnames
wrdata {capacitors} c1 c2
rusage time
.endc
.end
"""

MODEL = """\
* model bench: the fitted model's ac, noise and amplitude sweep at 20 Hz
.include {instance}
.temp {temp}
.param peak=0.1

* input from VCM through the front end's 100 kOhm, 1 pF on OUT
VCM NCM 0 {vcm}
VSIG NS NCM dc 0 ac 1 sin(0 {{peak}} {frequency})
RIN NS IN 100k
NFILTER IN OUT 0 fusedlowpass_fit
CL OUT 0 1p

.control
pre_osdi {osdi}
op
ac dec 40 1 10k
let gain=db(v(out)/v(in))
meas ac passband_db find gain at=1
let edge=passband_db-3
meas ac cutoff_hz when gain=edge
meas ac gain_20hz_db find gain at={frequency}
noise v(out) vsig {noise_grid} 1
* The integrated noise is the current plot after the analysis, its spectrum the one before.
let output_noise_uvrms=onoise_total*1e6
print output_noise_uvrms
setplot previous
let noise_band_low_hz=frequency[0]
let noise_band_high_hz=frequency[length(frequency)-1]
print noise_band_low_hz noise_band_high_hz
set wr_singlescale
set wr_vecnames
{sweep}
rusage time
.endc
.end
"""

SWEEP_STEP_LINES = """\
alterparam peak={peak}
reset
tran 20u {stop} 0 20u
wrdata {record} v(out)
"""

PLATE = re.compile(r"^(XC([AB])\w*)\s+\S+\s+\S+\s+(cap_cmim\s.*)$", re.I | re.M)


def simulate(folder, name, text):
    """Run one deck in folder with ngspice; its printed values, or an error if the run failed."""
    output = ngspice.simulate(folder, name, text)
    return {match[1]: float(match[2]) for match in VALUE.finditer(output) if _number(match[2])}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def need(values, names, run_name):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{run_name}: ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def capacitor_plates(core):
    """biquad_core's plates, XCA on C1 and XCB on C2, each with its nodes replaced by its group's source."""
    plates = PLATE.findall(Path(core).read_text())
    groups = {letter.upper() for _, letter, _ in plates}
    if groups != {"A", "B"}:
        raise MeasureError(f"{core}: no XCA and XCB plates of cap_cmim")
    return "\n".join(f"{name} C{1 if letter.upper() == 'A' else 2} 0 {device}" for name, letter, device in plates)


def check_band(low, high, run_name):
    """Fail unless a noise grid ran from the band's low end to its high end exactly."""
    for name, value, end in (("first", low, fit.NOISE_LOW), ("last", high, fit.NOISE_HIGH)):
        if abs(value - end) > 1e-9 * end:
            raise MeasureError(f"{run_name}: the noise grid's {name} point is {value:.6g} Hz, not {end:g} Hz")


def model_sweep(folder, vcm, temp, amplitudes_mv):
    """({cutoff_hz, gain_20hz_db, output_noise_uvrms, noise_band_low_hz, noise_band_high_hz}, [(output rms, THD %)])
    of the compiled model, a point for each input rms amplitude."""
    records = [f"thd_{index}.dat" for index in range(len(amplitudes_mv))]
    sweep = "".join(SWEEP_STEP_LINES.format(peak=f"{amplitude * 1e-3 * math.sqrt(2):.6g}", stop=TRAN_STOP, record=record)
                    for amplitude, record in zip(amplitudes_mv, records))
    printed = simulate(folder, "model", MODEL.format(instance=INSTANCE, temp=temp, vcm=vcm, frequency=FREQUENCY,
                                                     osdi=OSDI, noise_grid=NOISE_GRID, sweep=sweep))
    names = ["cutoff_hz", "gain_20hz_db", "output_noise_uvrms", "noise_band_low_hz", "noise_band_high_hz"]
    values = dict(zip(names, need(printed, names, "model")))
    check_band(values["noise_band_low_hz"], values["noise_band_high_hz"], "model")
    points = []
    for record in records:
        data = Record.read(folder / record)
        percent, fundamental = thd.distortion(data.time, data.column("v(out)"), FREQUENCY, THD_START)
        points.append((fundamental / math.sqrt(2), percent))
    return values, points


def compile_model(folder):
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / OSDI)], capture_output=True, text=True)
    if done.returncode != 0 or not (folder / OSDI).is_file():
        raise MeasureError(f"openvaf failed on {SOURCE}: {(done.stderr or done.stdout).strip()[:200]}")


def measure(argv):
    parser = Parser(prog="fusedlowpass_model.bench", description=__doc__)
    parser.parse_args(argv)
    amplitudes = AMPLITUDES_MV

    folder = Path(ngspice.environment("SIGNOFF_DIR"))
    header, netlist = ngspice.environment("SIGNOFF_HEADER"), ngspice.environment("SIGNOFF_NETLIST")
    corner, temp = ngspice.environment("SIGNOFF_CORNER"), float(ngspice.environment("SIGNOFF_TEMP"))
    common = {"header": header, "netlist": netlist, "root": ROOT}

    # transistor macro: cutoff and the core's levels
    values = simulate(folder, "macro_ac", MACRO_AC.format(**common, frequency=FREQUENCY, noise_grid=NOISE_GRID,
                                                          reference_noise=fit.REFERENCE_NOISE))
    transistor_cutoff, transistor_gain, vcm, core_output = need(
        values, ["cutoff_hz", "gain_20hz_db", "vcm_v", "core_output_v"], "macro_ac")

    # block runs at the core's output level
    level = core_output
    simulate(folder, "transconductor", TRANSCONDUCTOR.format(
        **common, level=f"{level:.6g}", span=SWEEP_SPAN, step=SWEEP_STEP,
        low=f"{level - PORT_SPAN:.6g}", high=f"{level + PORT_SPAN:.6g}", port_step=PORT_STEP,
        up=fit.TRANSCONDUCTOR_UP, down=fit.TRANSCONDUCTOR_DOWN, port_o=fit.TRANSCONDUCTOR_PORT_O,
        port_x=fit.TRANSCONDUCTOR_PORT_X, noise_grid=NOISE_GRID,
        noise_o=fit.TRANSCONDUCTOR_NOISE_O, noise_x=fit.TRANSCONDUCTOR_NOISE_X))
    simulate(folder, "follower", FOLLOWER.format(
        **common, level=f"{level:.6g}", low=f"{level - 0.1:.6g}", high=f"{level + 0.1:.6g}", step=0.01,
        noise_grid=NOISE_GRID, dc=fit.FOLLOWER_DC, noise=fit.FOLLOWER_NOISE))
    simulate(folder, "capacitors", CAPACITORS.format(
        header=header, level=f"{vcm:.6g}", plates=capacitor_plates(ROOT / "cells" / "biquad_core.spice"),
        capacitors=fit.CAPACITORS))

    # fit, instance card and compiled model, left in the folder for long runs
    parameters = fit.fit_folder(folder, level)
    (folder / INSTANCE).write_text(fit.instance_text(parameters, corner))
    compile_model(folder)

    model, points = model_sweep(folder, vcm, temp, amplitudes)
    model_cutoff, noise_uvrms = model["cutoff_hz"], model["output_noise_uvrms"]
    output_rms = [point[0] for point in points]
    percents = [point[1] for point in points]
    amplitude = amplitude_at_thd(output_rms, percents, 1.0)

    figures = [
        ("cutoff_error_percent", 100 * abs(model_cutoff - transistor_cutoff) / transistor_cutoff),
        ("model_cutoff_hz", model_cutoff),
        ("transistor_cutoff_hz", transistor_cutoff),
        ("gain_error_20hz_db", abs(model["gain_20hz_db"] - transistor_gain)),
        ("model_gain_20hz_db", model["gain_20hz_db"]),
        ("transistor_gain_20hz_db", transistor_gain),
        ("dynamic_range_db", dynamic_range_db(amplitude, noise_uvrms * 1e-6)),
        ("thd_1percent_output_mvrms", amplitude * 1e3),
        ("model_noise_uvrms", noise_uvrms),
        ("noise_band_low_hz", model["noise_band_low_hz"]),
        ("noise_band_high_hz", model["noise_band_high_hz"]),
        ("vcm_v", vcm),
        ("core_output_v", core_output),
    ]
    figures += fit.figures(parameters)
    for amplitude_mv, (rms, percent) in zip(amplitudes, points):
        figures.append((f"model_thd_{amplitude_mv:g}mv_percent".replace(".", "p"), percent))
    return figures


def main(argv=None):
    status = run(measure, argv)

    # CPU time of the bench and its simulations, in the form that the decks' rusage prints
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"Total analysis time (seconds) = {seconds:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
