"""ngspice under a command bench: the run's settings from signoff, and one deck run in the run's folder."""

import os
import re
import subprocess

from .record import MeasureError

# Lines of an ngspice log that void the run, whatever its exit status.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|Unable to open|no such vector|failed!|mismatched XSPICE", re.M)


def environment(name):
    """A setting that signoff gives a command bench, such as SIGNOFF_DIR."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def simulate(folder, name, text):
    """Write text to folder/NAME.sp and run it with ngspice; the log's text, or an error if the run failed."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    found = ERROR.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:output.find("\n", found.end())].strip()
        raise MeasureError(f"{name}: ngspice: {line[:160]} (see {log})")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    return output
