"""A co-simulated deck under a command bench: a DC solve of the ON state, then the deck's own transient."""

import os
import re
import shutil
import sys
from pathlib import Path

from .ngspice import environment, simulate
from .record import MeasureError, Parser, printed_figures, run

ROOT = Path(__file__).resolve().parents[2]
COSIM = ROOT / "build" / "rtl" / "wake_sequencer_cosim.vvp"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.M | re.I)
HOLD = re.compile(r"^(RHOLD\w+)\s", re.M | re.I)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.M | re.S | re.I)


def netlist(deck, header, cells, cosim, parameters=()):
    """The deck's circuit without its control section: header and cells first, the bench's own
    includes in line, and each parameter that the run sets put last, where it overrides the deck,
    then the bench's own (NAME, VALUE) parameters."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: cannot be read ({error})") from None
    if len(CONTROL.findall(text)) != 1:
        raise MeasureError(f"{deck}: needs exactly one control section")
    circuit = CONTROL.sub("", text)

    def inline(match):
        path = (deck.parent / match[1]).resolve()
        if path.suffix == ".inc":
            try:
                return path.read_text().replace("$ROOT/build/rtl/wake_sequencer_cosim.vvp", str(cosim))
            except OSError as error:
                raise MeasureError(f"{path}: cannot be read ({error})") from None
        return f".include {path}"

    circuit = INCLUDE.sub(inline, circuit)
    if "$ROOT" in circuit:
        raise MeasureError(f"{deck}: $ROOT is left in the circuit")
    title, _, body = circuit.partition("\n")
    declared = dict.fromkeys(PARAMETER.findall(body))
    overrides = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}"
                 for name in declared if f"SIGNOFF_{name.upper()}" in os.environ]
    for name, value in parameters:
        if name not in declared:
            raise MeasureError(f"{deck}: --param {name} names no parameter of the deck")
        overrides.append(f".param {name}={value}")
    return "\n".join([title, f".include {header}", f".include {cells}", body.rstrip(), *overrides, ""])


def on_state_control(circuit, probes, target):
    holds = HOLD.findall(circuit)
    if not holds:
        raise MeasureError("the deck has no RHOLD resistors on the control pins")
    lines = [".control", *(f"alter {name} 1" for name in holds), "op"]
    lines += [f"let {name}=v({node})" for name, node in probes]
    names = " ".join(name for name, _ in probes)
    lines += [f"print {names}", f"print {names} > {target}", ".endc", ".end", ""]
    return "\n".join(lines)


def parameter_argument(text):
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value or any(c.isspace() for c in value):
        raise MeasureError(f"--param takes NAME=VALUE, not {text!r}")
    return name, value


def probe_argument(text):
    name, equals, node = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not node:
        raise MeasureError(f"--probe takes NAME=NODE, not {text!r}")
    return name, node


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.sequenced", description=__doc__)
    parser.add_argument("--deck", required=True, help="plain deck whose control section runs the transient")
    parser.add_argument("--probe", action="append", default=[], required=True,
                        help="NAME=NODE: a node's voltage in the ON state, written to the target file as NAME")
    parser.add_argument("--target", required=True, help="file in the run's folder for the ON state's figures")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE: a parameter of the deck set for this bench, after the run's own")
    arguments = parser.parse_args(argv)
    probes = [probe_argument(text) for text in arguments.probe]

    folder = Path(environment("SIGNOFF_DIR"))
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    deck = (ROOT / arguments.deck) if not Path(arguments.deck).is_absolute() else Path(arguments.deck)
    if not COSIM.is_file():
        raise MeasureError(f"{COSIM} is missing; run make build")
    cosim = folder / "sequencer.vvp"
    shutil.copyfile(COSIM, cosim)

    # Icarus starts only in the first analysis of an ngspice process, so the ON state is solved
    # in a process of its own. Both runs read the same header and circuit, so a mismatch sample
    # draws the same devices in each.
    parameters = [parameter_argument(text) for text in arguments.param]
    circuit = netlist(deck, header, cells, cosim.name, parameters)
    simulate(folder, "on_state", circuit + on_state_control(circuit, probes, arguments.target))
    solved = printed_figures((folder / arguments.target).read_text() if (folder / arguments.target).is_file() else "")
    missing = [name for name, _ in probes if name not in solved]
    if missing:
        raise MeasureError(f"on_state: no {', '.join(missing)} in {arguments.target}")

    control = CONTROL.search(deck.read_text())[0]
    output = simulate(folder, "record", circuit + control + ".end\n")
    rows = re.findall(r"No. of Data Rows\s*:\s*(\d+)", output)
    seconds = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", output)
    print(f"record: {rows[-1] if rows else 'unknown'} time points, {seconds[-1] if seconds else 'unknown'} s of analysis")
    return [(name, solved[name]) for name, _ in probes]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
