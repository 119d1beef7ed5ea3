"""Analysis time of each bench in a sign-off run, read from the ngspice logs that it left.

A command bench leaves command.log in place of run.log and prints its time in ngspice's form there,
or leaves the logs of the ngspice runs that it made beside it, whose times are then added up. A run
with no time at all fails the table, since its time would be missing from the total.
"""

import pathlib
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def main(root):
    runs = []
    for folder in sorted(pathlib.Path(root).glob("spec/*/*/")):
        for name in ("run.log", "command.log"):
            if (folder / name).is_file():
                runs.append(folder / name)
                break
    if not runs:
        print(f"Error: no bench logs under {root}")
        return 1
    table = {}
    for log in runs:
        bench = log.parent.parent.name
        found = TIME.findall(log.read_text(errors="replace"))
        if not found and log.name == "command.log":
            for other in sorted(log.parent.glob("*.log")):
                if other != log:
                    found += TIME.findall(other.read_text(errors="replace"))
        seconds, count, missing = table.get(bench, (0.0, 0, 0))
        if found:
            table[bench] = (seconds + sum(map(float, found)), count + 1, missing)
        else:
            table[bench] = (seconds, count, missing + 1)
    print(f"{'bench':<12} {'runs':>5} {'analysis s':>11} {'no time':>8}")
    for bench, (seconds, count, missing) in sorted(table.items()):
        print(f"{bench:<12} {count:>5} {seconds:>11.1f} {missing:>8}")
    print(f"{'total':<12} {sum(v[1] for v in table.values()):>5} {sum(v[0] for v in table.values()):>11.1f}")
    missing = sum(v[2] for v in table.values())
    if missing:
        print(f"Error: {missing} runs left no analysis time")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fusedlowpass"))
