"""Share of the integrated output noise held by each block and device kind, from ngspice's noise2 plot."""

import math
import sys

from .record import MeasureError, Parser, run

TOTAL = "onoise_total"

# The sum of the parts must give the total that the noise row reads.
TOLERANCE = 0.01

FLICKER_SOURCES = ("flicker", "1/f", "1overf")


def read_values(path):
    """{name: [values]} of the 'name = value' lines that ngspice's 'print all' writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.strip().partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}, line {number}: not a noise figure: {line.strip()!r}")
        values.setdefault(name, []).append(value)
    if not values:
        raise MeasureError(f"{path} holds no noise figures")
    return values


def device_parts(values):
    """The total and {device: [(source, rms)]} of the output noise.

    ngspice prints each device's total and then one line for each of its noise sources. The
    device totals of OSDI models do not add up to the output noise, so only the sources are
    used, and a device's noise is their sum in power.
    """
    if TOTAL not in values:
        raise MeasureError(f"there is no {TOTAL}")
    total = values[TOTAL][0]
    prefix = TOTAL + "_"
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    if not names:
        raise MeasureError("there is no noise of any device")

    known = set(names)
    devices = {}
    sources = set()
    for name in names:
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in known]
        if owners:
            device = owners[-1]
            sources.add(name)
            devices.setdefault(device, []).extend((name[len(device) + 1:], value) for value in values[prefix + name])
    for name in names:
        if name not in sources and name not in devices:
            raise MeasureError(f"device {name} has no noise sources")
    return total, devices


def device_kind(device):
    """pmos, nmos or resistor, from the instance name that ngspice prints."""
    last = device.split(".")[-1]
    if "pmos" in last:
        return "pmos"
    if "nmos" in last:
        return "nmos"
    if last.startswith("r") or last.startswith("nr"):
        return "resistor"
    raise MeasureError(f"device {device} is of no known kind")


def block_of(device, blocks):
    """The block whose instance path holds the device, or 'bench'."""
    path = device.split(".", 1)[-1]
    for name, prefix in blocks:
        if path.startswith(prefix + "."):
            return name
    return "bench"


def shares(total, devices, blocks):
    """[(class, percent)] of every block and device kind that holds noise, the flicker percent, the parts' rms
    and {block: percent} of every block that holds noise."""
    power = {}
    block_power = {}
    flicker = 0.0
    for device, parts in devices.items():
        block = block_of(device, blocks)
        group = f"{block}_{device_kind(device)}"
        for source, value in parts:
            power[group] = power.get(group, 0.0) + value * value
            block_power[block] = block_power.get(block, 0.0) + value * value
            if any(word in source for word in FLICKER_SOURCES):
                flicker += value * value
    summed = sum(power.values())
    parts_rms = math.sqrt(summed)
    if total <= 0 or abs(parts_rms - total) > TOLERANCE * total:
        raise MeasureError(f"the devices' noise adds up to {parts_rms:g} V, and the total is {total:g} V")
    found = [(group, 100 * value / summed) for group, value in sorted(power.items())]
    block_percent = {block: 100 * value / summed for block, value in block_power.items()}
    return found, 100 * flicker / summed, parts_rms, block_percent


def block_figures(requests, block_percent, total, kind):
    """(name, value) for each NAME=BLOCK request: the block's percent of the power, or its rms in uV at the output."""
    figures = []
    for name, block in requests:
        if block not in block_percent:
            raise MeasureError(f"block {block} of {name} holds no noise; the blocks are {', '.join(sorted(block_percent))}")
        percent = block_percent[block]
        figures.append((name, percent if kind == "share" else 1e6 * total * math.sqrt(percent / 100)))
    return figures


def pair_argument(text, option, form):
    name, equals, value = text.partition("=")
    if not equals or not name or not value:
        raise MeasureError(f"{option} takes {form}, not {text!r}")
    return name, value


def block_argument(text):
    name, prefix = pair_argument(text, "--block", "NAME=PATH")
    return name, prefix.lower()


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.noise_share", description=__doc__)
    parser.add_argument("--file", required=True, help="output of 'print all' in the noise2 plot")
    parser.add_argument("--block", action="append", default=[], required=True,
                        help="NAME=PATH: the devices under instance PATH form block NAME (repeat a NAME to join paths)")
    parser.add_argument("--share", action="append", default=[],
                        help="FIGURE=BLOCK: print the block's percent of the output noise power as FIGURE")
    parser.add_argument("--rms", action="append", default=[],
                        help="FIGURE=BLOCK: print the block's own rms noise at the output, in uV, as FIGURE")
    arguments = parser.parse_args(argv)
    blocks = [block_argument(text) for text in arguments.block]
    share_requests = [pair_argument(text, "--share", "FIGURE=BLOCK") for text in arguments.share]
    rms_requests = [pair_argument(text, "--rms", "FIGURE=BLOCK") for text in arguments.rms]

    total, devices = device_parts(read_values(arguments.file))
    found, flicker, parts_rms, block_percent = shares(total, devices, blocks)
    figures = [(f"noise_share_{group}_percent", percent) for group, percent in found]
    figures.append(("noise_flicker_percent", flicker))
    figures.append(("noise_parts_uvrms", parts_rms * 1e6))
    figures += block_figures(share_requests, block_percent, total, "share")
    figures += block_figures(rms_requests, block_percent, total, "rms")
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
