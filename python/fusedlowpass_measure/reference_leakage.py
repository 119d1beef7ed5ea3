"""REF's DC offset from DIV by leakage, from the ON state with REF held at DIV's level.

The pseudo-resistor's conductance comes from REF held 1 mV above and below DIV, so the run names
no device inside the cell.

The kit's cap_cmim puts 55 mOhm in series with its plate, and beside it a current of a few
femtoamps into REF cannot be resolved in an operating point. The REF capacitor carries no DC
current, so this run drops it from a copy of the netlist, holds REF at DIV with a voltage
source, and reads the current that the source supplies and the pseudo-resistor's conductance.
"""

import re
import sys
from pathlib import Path

from .ngspice import environment, simulate
from .record import MeasureError, Parser, printed_figures, run

ROOT = Path(__file__).resolve().parents[2]
CELL = "midrail_buffer"

DECK = """\
* reference leakage: the macro in ON with REF held at DIV, REF capacitor left out of the copy
.include {header}
.include {netlist}
.include {root}/benches/common/macro_on.inc
VSIG NS NREF dc 0
EHOLD HOLD 0 xdut.xbuf.div 0 1
VHOLD HOLD xdut.xbuf.ref 0

.control
op
let ref_leakage_fa=i(vhold)*1e15
* REF 1 mV above DIV, then below
alter vhold dc=-1m
op
let above=i(vhold)
alter vhold dc=1m
op
let below=i(vhold)
let pseudo_resistor_ps=(op2.above-op3.below)*1e12/2e-3
let ref_leakage_offset_mv=op1.ref_leakage_fa/pseudo_resistor_ps
setplot op1
let pseudo_resistor_ps=op3.pseudo_resistor_ps
let ref_leakage_offset_mv=op3.ref_leakage_offset_mv
let vcm_v=v(vcm)
print ref_leakage_fa pseudo_resistor_ps ref_leakage_offset_mv vcm_v
rusage time
.endc
.end
"""

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def without_ref_capacitor(text):
    """The netlist with every cap_cmim on node REF of the mid-rail buffer removed, and how many were."""
    lines = text.splitlines()
    kept = []
    inside = False
    removed = 0
    for line in lines:
        words = line.split()
        header = SUBCKT.match(line.strip())
        if header:
            inside = header.group(1).lower() == CELL
        elif ENDS.match(line.strip()):
            inside = False
        elif inside and words and words[0][0] in "xX" and "cap_cmim" in (word.lower() for word in words) \
                and "ref" in (word.lower() for word in words[1:3]):
            removed += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", removed


def measure(argv):
    parser = Parser(prog="fusedlowpass_measure.reference_leakage", description=__doc__)
    parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), Path(environment("SIGNOFF_NETLIST"))
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}")
    copy, removed = without_ref_capacitor(text)
    if removed != 1:
        raise MeasureError(f"{netlist} holds {removed} cap_cmim on REF in {CELL}, not one")
    (folder / "cells_without_ref_capacitor.spice").write_text(copy)

    output = simulate(folder, "reference_leakage",
                      DECK.format(header=header, netlist=folder / "cells_without_ref_capacitor.spice", root=ROOT))
    values = printed_figures(output)
    names = ("ref_leakage_fa", "pseudo_resistor_ps", "ref_leakage_offset_mv", "vcm_v")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{folder / 'reference_leakage.log'} prints no {', '.join(missing)}")
    if values["pseudo_resistor_ps"] <= 0:
        raise MeasureError(f"the pseudo-resistor's conductance is {values['pseudo_resistor_ps']} pS")
    return [(name, values[name]) for name in names]


if __name__ == "__main__":
    sys.exit(run(measure))
