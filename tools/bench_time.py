"""Analysis time of each bench in a sign-off run, read from the ngspice logs and command logs that it left."""

import pathlib
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def main(root):
    # A command bench prints its own CPU time, simulations included, in the same form.
    runs = sorted([*pathlib.Path(root).glob("spec/*/*/run.log"), *pathlib.Path(root).glob("spec/*/*/command.log")])
    if not runs:
        print(f"Error: no ngspice logs under {root}")
        return 1
    table = {}
    for log in runs:
        bench = log.parent.parent.name
        found = TIME.findall(log.read_text(errors="replace"))
        seconds, count, missing = table.get(bench, (0.0, 0, 0))
        if found:
            table[bench] = (seconds + sum(map(float, found)), count + 1, missing)
        else:
            table[bench] = (seconds, count, missing + 1)
    print(f"{'bench':<12} {'runs':>5} {'analysis s':>11} {'no time':>8}")
    for bench, (seconds, count, missing) in sorted(table.items()):
        print(f"{bench:<12} {count:>5} {seconds:>11.1f} {missing:>8}")
    print(f"{'total':<12} {sum(v[1] for v in table.values()):>5} {sum(v[0] for v in table.values()):>11.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fusedlowpass"))
