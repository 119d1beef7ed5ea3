"""Lists every MOS in SPICE cells whose model is not sg13_lv_nmos or sg13_lv_pmos."""

import argparse
import re
import sys
from pathlib import Path

ALLOWED = {"sg13_lv_nmos", "sg13_lv_pmos"}
MOS_MODEL = re.compile(r"^sg13_\w*[np]mos\w*$", re.I)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def transistors(text):
    """(instance, model) of every MOS: M lines, and X lines whose model is a kit MOS."""
    found = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        name = words[0]
        if name[0] in "mM":
            if len(words) < 6:
                raise ValueError(f"MOS line without a model: {line!r}")
            found.append((name, words[5]))
        elif name[0] in "xX" and len(words) > 1 and MOS_MODEL.match(words[-1]):
            found.append((name, words[-1]))
    return found


def foreign(text):
    return [(name, model) for name, model in transistors(text) if model.lower() not in ALLOWED]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.cells:
        try:
            offenders = foreign(path.read_text())
        except (OSError, ValueError) as error:
            print(f"Error: {path}: {error}")
            status = 1
            continue
        for name, model in offenders:
            print(f"{path}: {name} is {model}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
