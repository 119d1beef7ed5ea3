"""Parameters of the behavioural model, fitted from the block runs of one corner."""

import itertools
import math
import sys
from pathlib import Path

import numpy

from fusedlowpass_measure.record import MeasureError, Parser, Record, run

# block runs, as the model bench writes them into its folder
TRANSCONDUCTOR_UP = "transconductor_up.dat"
TRANSCONDUCTOR_DOWN = "transconductor_down.dat"
TRANSCONDUCTOR_PORT_O = "transconductor_port_o.dat"
TRANSCONDUCTOR_PORT_X = "transconductor_port_x.dat"
TRANSCONDUCTOR_NOISE_O = "transconductor_noise_o.dat"
TRANSCONDUCTOR_NOISE_X = "transconductor_noise_x.dat"
FOLLOWER_DC = "follower_dc.dat"
FOLLOWER_NOISE = "follower_noise.dat"
CAPACITORS = "capacitors.dat"
REFERENCE_NOISE = "reference_noise.dat"

# The tanh is fitted where the current stays within this share of its limit. That covers the
# swing of XOUT at 1% THD (about 0.65 of the limit), and beyond it the quad's devices leave
# saturation, so the curve stops being a tanh.
TANH_SHARE = 0.75

# band of the noise fit: the band that the output noise is integrated over
NOISE_LOW = 0.5
NOISE_HIGH = 250.0

# largest misfit that still counts as the assumed shape, over the fitted points
TANH_MISFIT = 0.02
NOISE_MISFIT = 0.15
LINE_MISFIT = 0.01
CONDUCTANCE_MISFIT = 0.05
LIMIT_RATIO = (0.85, 1.3)
CAPACITOR_SPREAD = 0.01

# poles tried for VCM's filtered noise, log-spaced
POLE_LOWEST = 0.01
POLE_HIGHEST = 1000.0
POLE_STEPS = 241


def tanh_curve(drive, limit, linear_range, offset):
    return limit * numpy.tanh((drive - offset) / linear_range)


def fit_tanh(drive, current, share=TANH_SHARE):
    """(gm, linear_range, input_offset) of current = gm linear_range tanh((drive - input_offset) / linear_range).

    drive is V(P) - V(O) and must run from one limit of the current to the other.
    """
    drive = numpy.asarray(drive, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if drive.shape != current.shape or drive.size < 12:
        raise MeasureError(f"a tanh fit needs at least 12 points of drive and current, not {drive.size}")
    if not (numpy.all(numpy.isfinite(drive)) and numpy.all(numpy.isfinite(current))):
        raise MeasureError("the sweep holds a value that is not finite")
    order = numpy.argsort(drive)
    drive, current = drive[order], current[order]
    if numpy.any(numpy.diff(drive) <= 0):
        raise MeasureError("the sweep repeats a drive level")

    # first guesses: limit from the ends, offset at the zero crossing, range from the slope there
    limit = (current[-1] - current[0]) / 2
    if not limit > 0:
        raise MeasureError("the current does not rise with the drive, so it is no transconductor")
    centre = (current[-1] + current[0]) / 2
    slopes = numpy.diff(current) / numpy.diff(drive)
    if max(slopes[0], slopes[-1]) > 0.25 * numpy.max(slopes):
        raise MeasureError("the sweep stops before the current reaches its limit at both ends")
    rising = numpy.nonzero(numpy.diff(numpy.sign(current - centre)) > 0)[0]
    if len(rising) != 1:
        raise MeasureError(f"the current crosses its mid level {len(rising)} times, where once was expected")
    index = int(rising[0])
    offset = drive[index] + (centre - current[index]) / slopes[index]
    linear_range = limit / numpy.max(slopes)

    inside = numpy.abs(current - centre) <= share * limit
    if inside.sum() < 7:
        raise MeasureError(f"only {inside.sum()} points lie within {share:g} of the limit, too few for the fit")
    x, y = drive[inside], current[inside]

    # Levenberg-Marquardt on (limit, linear_range, offset)
    parameters = numpy.array([limit, linear_range, offset])
    scale = numpy.array([limit, linear_range, linear_range])
    damping = 1e-3

    def misfit(p):
        return y - tanh_curve(x, *p)

    residual = misfit(parameters)
    cost = residual @ residual
    for _ in range(200):
        argument = (x - parameters[2]) / parameters[1]
        t = numpy.tanh(argument)
        slope = parameters[0] * (1 - t * t)
        jacobian = numpy.column_stack([t, -slope * argument / parameters[1], -slope / parameters[1]]) * scale
        normal = jacobian.T @ jacobian
        step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), jacobian.T @ residual) * scale
        trial = parameters + step
        if trial[0] > 0 and trial[1] > 0:
            trial_residual = misfit(trial)
            trial_cost = trial_residual @ trial_residual
            if trial_cost <= cost:
                done = cost - trial_cost <= 1e-14 * cost
                parameters, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                if done:
                    break
                continue
        damping *= 4
        if damping > 1e9:
            break

    seen = limit
    limit, linear_range, offset = parameters
    worst = float(numpy.max(numpy.abs(residual))) / limit
    if worst > TANH_MISFIT:
        raise MeasureError(f"the current departs from the fitted tanh by {100 * worst:.2g}% of its limit")

    # The real curve falls a little short of the tanh at the ends (8 to 12% over the corners).
    if not LIMIT_RATIO[0] <= limit / seen <= LIMIT_RATIO[1]:
        raise MeasureError(f"the fitted limit of {limit:.4g} A is {limit / seen:.3g} times the current at the ends "
                           f"of the sweep, so the curve is no tanh")
    return limit / linear_range, linear_range, offset


def fit_noise(frequency, density, low=NOISE_LOW, high=NOISE_HIGH):
    """(white, corner): the power density white (1 + corner / f) that fits the amplitude density in low to high."""
    f, power = noise_band(frequency, density, low, high)
    weights, worst = fit_powers(f, power, (0, 1))
    if not weights[0] > 0:
        raise MeasureError("the noise spectrum gives no positive white level")
    if worst > NOISE_MISFIT:
        raise MeasureError(f"the noise spectrum departs from white plus flicker by {100 * worst:.2g}% in power")
    return weights[0], weights[1] / weights[0]


def fit_reference_noise(frequency, density, low=NOISE_LOW, high=NOISE_HIGH):
    """(white, corner, filtered, pole): the power density white (1 + corner / f + filtered / (1 + (f / pole)^2)),
    for VCM, whose filter passes its own thermal noise through one pole near the band's low end."""
    f, power = noise_band(frequency, density, low, high)
    best = None
    for pole in numpy.geomspace(POLE_LOWEST, POLE_HIGHEST, POLE_STEPS):
        shape = 1 / (1 + (f / pole) ** 2)
        weights, worst = fit_shapes(power, [numpy.ones_like(f), 1 / f, shape])
        if weights[0] > 0 and (best is None or worst < best[0]):
            best = (worst, weights, pole)
    if best is None:
        raise MeasureError("the noise spectrum gives no positive white level")
    worst, weights, pole = best
    if worst > NOISE_MISFIT:
        raise MeasureError(f"the noise spectrum departs from white, flicker and one pole by {100 * worst:.2g}% in power")
    white = weights[0]
    return white, weights[1] / white, weights[2] / white, float(pole)


def noise_band(frequency, density, low, high):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 5:
        raise MeasureError(f"{band.sum()} points of the noise spectrum lie in {low:g} to {high:g} Hz, too few for a fit")
    for end in (low, high):
        if not numpy.any(numpy.abs(frequency - end) <= 1e-9 * end):
            raise MeasureError(f"the noise spectrum has no point at {end:g} Hz, an end of the band")
    f, power = frequency[band], density[band] ** 2
    if not (numpy.all(numpy.isfinite(power)) and numpy.all(density[band] > 0)):
        raise MeasureError("the noise spectrum holds a value that is not positive or not finite")
    return f, power


def fit_powers(f, power, exponents):
    """({k: weight of f^-k}, worst relative error) for the terms f^-k of exponents, as fit_shapes."""
    weights, worst = fit_shapes(power, [1 / f ** k for k in exponents])
    return dict(zip(exponents, weights)), worst


def fit_shapes(power, shapes):
    """([weight of each shape], worst relative error): least squares on the relative error, which is linear in
    the weights. The first shape (white) is always kept; when a weight comes out negative, the largest set of
    shapes whose weights are all positive is taken, the one that fits best among sets of the same size."""
    others = list(range(1, len(shapes)))
    for size in range(len(others), -1, -1):
        fits = []
        for kept in itertools.combinations(others, size):
            kept = (0, *kept)
            rows = numpy.column_stack([shapes[k] / power for k in kept])
            solution, *_ = numpy.linalg.lstsq(rows, numpy.ones_like(power), rcond=None)
            if numpy.any(solution < 0):
                continue
            weights = [0.0] * len(shapes)
            for k, value in zip(kept, solution):
                weights[k] = float(value)
            model = sum(weight * shape for weight, shape in zip(weights, shapes))
            fits.append((float(numpy.max(numpy.abs(model / power - 1))), weights))
        if fits:
            worst, weights = min(fits, key=lambda fit: fit[0])
            return weights, worst
    return [0.0] * len(shapes), math.inf


def sweep_about(voltage, values, reference, what):
    """A voltage sweep and its values as arrays, once they hold at least 5 points and span the reference."""
    voltage = numpy.asarray(voltage, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if voltage.size < 5 or voltage.shape != values.shape:
        raise MeasureError(f"{what} needs at least 5 points, not {voltage.size}")
    if not (voltage.min() < reference < voltage.max()):
        raise MeasureError(f"the sweep from {voltage.min():g} V to {voltage.max():g} V does not hold {reference:g} V")
    return voltage, values


def fit_line(drive, output, reference):
    """(gain, offset): the straight line through the sweep, and its output minus its input at reference."""
    drive, output = sweep_about(drive, output, reference, "a line fit")
    gain, intercept = numpy.polyfit(drive, output, 1)
    swing = float(numpy.ptp(output))
    if not gain > 0 or swing <= 0:
        raise MeasureError("the output does not follow the input")
    worst = float(numpy.max(numpy.abs(output - (gain * drive + intercept)))) / swing
    if worst > LINE_MISFIT:
        raise MeasureError(f"the output departs from a straight line by {100 * worst:.2g}% of its swing")
    return float(gain), float(gain * reference + intercept - reference)


def fit_conductance(voltage, current, reference):
    """The conductance G of the port, whose current falls as G (voltage - reference) along a straight line."""
    voltage, current = sweep_about(voltage, current, reference, "a conductance fit")
    slope, intercept = numpy.polyfit(voltage, current, 1)
    if not slope < 0:
        raise MeasureError("the port's current does not fall as its voltage rises, so it has no output conductance")
    worst = float(numpy.max(numpy.abs(current - (slope * voltage + intercept)))) / float(numpy.ptp(current))
    if worst > CONDUCTANCE_MISFIT:
        raise MeasureError(f"the port's current departs from a straight line by {100 * worst:.2g}% of its swing")
    return float(-slope)


def capacitance(record, name):
    """The capacitance of one column, which must hold the same value at every frequency of the run."""
    values = record.column(name)
    if not numpy.all(values > 0):
        raise MeasureError(f"{record.source}: {name} is not positive")
    mean = float(numpy.mean(values))
    if numpy.ptp(values) > CAPACITOR_SPREAD * mean:
        raise MeasureError(f"{record.source}: {name} moves by more than {100 * CAPACITOR_SPREAD:g}% with frequency")
    return mean


def transconductor_sweep(folder):
    """(drive, current of O, current of X) over both sweeps, the drive being V(P) - V(O)."""
    parts = [Record.read(Path(folder) / name, scale="v-sweep") for name in (TRANSCONDUCTOR_UP, TRANSCONDUCTOR_DOWN)]
    drive = numpy.concatenate([part.column("v(p)") - part.column("v(o)") for part in parts])
    current_o = numpy.concatenate([part.column("i(vo)") for part in parts])
    current_x = numpy.concatenate([part.column("i(vx)") for part in parts])

    # Both sweeps start at the operating point, so that level appears twice.
    drive, keep = numpy.unique(numpy.round(drive, 9), return_index=True)
    return drive, current_o[keep], current_x[keep]


def fit_folder(folder, reference):
    """Every model parameter from the block runs in folder; reference is the level of the transconductor's ports
    and of the follower's input."""
    folder = Path(folder)
    drive, current_o, current_x = transconductor_sweep(folder)

    # ngspice's i(V) is the current into the source's positive node, which is what the cell puts into its port.
    gm, linear_range, input_offset = fit_tanh(drive, current_o)

    # The complement must carry the same current the other way, or the sweep found a false state.
    worst = float(numpy.max(numpy.abs(current_o + current_x)))
    if worst > 0.1 * gm * linear_range:
        raise MeasureError(f"X does not carry the complement of O (off by up to {worst * 1e9:.3g} nA), "
                           f"so a point of the sweep is a false operating point")

    # P moves with O at zero drive, so that gm / (gm + G_O) is the follower's DC gain
    conductance = {}
    for port, name in (("o", TRANSCONDUCTOR_PORT_O), ("x", TRANSCONDUCTOR_PORT_X)):
        sweep = Record.read(folder / name, scale="v-sweep")
        conductance[port] = fit_conductance(sweep.column(f"v({port})"), sweep.column(f"i(v{port})"), reference)

    noise = {}
    for port, name in (("o", TRANSCONDUCTOR_NOISE_O), ("x", TRANSCONDUCTOR_NOISE_X)):
        spectrum = Record.read(folder / name, scale="frequency")
        noise[port] = fit_noise(spectrum.time, spectrum.column("onoise_spectrum"))

    follower = Record.read(folder / FOLLOWER_DC, scale="v-sweep")
    follower_gain, follower_offset = fit_line(follower.column("v(in)"), follower.column("v(out)"), reference)
    spectrum = Record.read(folder / FOLLOWER_NOISE, scale="frequency")
    follower_white, follower_corner = fit_noise(spectrum.time, spectrum.column("onoise_spectrum"))

    spectrum = Record.read(folder / REFERENCE_NOISE, scale="frequency")
    # REF's filter passes the pseudo-resistor's thermal noise through its pole, near 3 Hz.
    reference_white, reference_corner, reference_filtered, reference_pole = fit_reference_noise(
        spectrum.time, spectrum.column("onoise_spectrum"))

    capacitors = Record.read(folder / CAPACITORS, scale="frequency")
    return {
        "gm": gm,
        "linear_range": linear_range,
        "input_offset": input_offset,
        "conductance_o": conductance["o"],
        "conductance_x": conductance["x"],
        "port_level": reference,
        "noise_o_white": noise["o"][0],
        "noise_o_corner": noise["o"][1],
        "noise_x_white": noise["x"][0],
        "noise_x_corner": noise["x"][1],
        "reference_noise_white": reference_white,
        "reference_noise_corner": reference_corner,
        "reference_noise_filtered": reference_filtered,
        "reference_noise_pole": reference_pole,
        "c1": capacitance(capacitors, "c1"),
        "c2": capacitance(capacitors, "c2"),
        "follower_offset": follower_offset,
        "follower_gain": follower_gain,
        "follower_reference": reference,
        "follower_noise_white": follower_white,
        "follower_noise_corner": follower_corner,
    }


def figures(parameters):
    """The parameters as printed figures, in the units of the datasheet."""
    p = parameters
    return [
        ("gm_ns", p["gm"] * 1e9),
        ("linear_range_mv", p["linear_range"] * 1e3),
        ("output_limit_na", p["gm"] * p["linear_range"] * 1e9),
        ("input_offset_mv", p["input_offset"] * 1e3),
        ("conductance_o_ps", p["conductance_o"] * 1e12),
        ("conductance_x_ps", p["conductance_x"] * 1e12),
        ("transconductor_dc_gain", p["gm"] / (p["gm"] + p["conductance_o"])),
        ("noise_o_white_fa", math.sqrt(p["noise_o_white"]) * 1e15),
        ("noise_o_corner_hz", p["noise_o_corner"]),
        ("noise_x_white_fa", math.sqrt(p["noise_x_white"]) * 1e15),
        ("noise_x_corner_hz", p["noise_x_corner"]),
        ("reference_noise_white_nv", math.sqrt(p["reference_noise_white"]) * 1e9),
        ("reference_noise_corner_hz", p["reference_noise_corner"]),
        ("reference_noise_filtered", p["reference_noise_filtered"]),
        ("reference_noise_pole_hz", p["reference_noise_pole"]),
        ("c1_pf", p["c1"] * 1e12),
        ("c2_pf", p["c2"] * 1e12),
        ("follower_offset_mv", p["follower_offset"] * 1e3),
        ("follower_gain", p["follower_gain"]),
        ("follower_noise_white_nv", math.sqrt(p["follower_noise_white"]) * 1e9),
        ("follower_noise_corner_hz", p["follower_noise_corner"]),
    ]


def instance_text(parameters, corner):
    """The .model card of the fitted instance, for decks that run the compiled model."""
    lines = [f"* fusedlowpass model fitted at {corner}, written by fusedlowpass_model.fit",
             "* Instantiate as: NFILTER IN OUT VSS fusedlowpass_fit",
             ".model fusedlowpass_fit fusedlowpass_model"]
    lines += [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def measure(argv):
    parser = Parser(prog="fusedlowpass_model.fit", description=__doc__)
    parser.add_argument("--folder", required=True, help="folder of the block runs")
    parser.add_argument("--reference", type=float, required=True,
                        help="the level of the transconductor's ports and the follower's input, V")
    parser.add_argument("--corner", default="the given corner", help="named in the instance file")
    parser.add_argument("--instance", help="write the fitted .model card here")
    arguments = parser.parse_args(argv)
    parameters = fit_folder(arguments.folder, arguments.reference)
    if arguments.instance:
        Path(arguments.instance).write_text(instance_text(parameters, arguments.corner))
    return figures(parameters)


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
