"""Current-tolerance study: the typical figures of the main benches at several abstol values.

Writes a variant of the sign-off configuration for each abstol under build/tolerance, runs each
bench once at tt with `signoff sim`, and prints a reStructuredText table of the figures and of
their largest move against the tightest tolerance.
"""

import pathlib
import re
import subprocess
import sys

CONFIG = pathlib.Path("signoff/fusedlowpass.toml")
BENCHES = ["ac", "noise", "thd", "power", "wakeup"]
FIGURES = {"ac": ["cutoff_hz"], "noise": ["output_noise_uvrms"], "thd": ["thd_percent"],
           "power": ["active_power_nw"], "wakeup": ["wakeup_ms", "ready_ms"]}
TOLERANCES = ["1e-12", "1e-13", "1e-14"]


def variant(abstol):
    text = CONFIG.read_text()
    options = re.search(r'(?m)^options = "([^"]*)"', text)[1]
    options = re.sub(r"\s*abstol=\S+", "", options) + f" abstol={abstol}"
    text = re.sub(r'(?m)^options = "[^"]*"', f'options = "{options.strip()}"', text)
    text = re.sub(r"(?s)\n\[\[fault\]\].*?(?=\n\[|\Z)", "\n", text)
    path = pathlib.Path("build/tolerance") / f"abstol_{abstol}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'name = "fusedlowpass-abstol-{abstol}"\n' + text)
    return path


def figures(config, bench):
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--samples", "0"],
                          capture_output=True, text=True)
    line = next((line for line in done.stdout.split("\n") if line.startswith(f"{bench} tt:")), "")
    found = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(":", 1)[-1]))
    values = {}
    for name in FIGURES[bench]:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise SystemExit(f"Error: {bench} at abstol of {config.stem} gave no {name}: {line or done.stdout[-300:]}")
    return values


def main():
    table = {abstol: {} for abstol in TOLERANCES}
    for abstol in TOLERANCES:
        config = variant(abstol)
        for bench in BENCHES:
            table[abstol].update(figures(config, bench))
    names = [name for bench in BENCHES for name in FIGURES[bench]]
    tightest = table[TOLERANCES[-1]]
    rows = [["abstol (A)", *names, "largest move (%)"]]
    for abstol in TOLERANCES:
        moves = [abs(table[abstol][name] / tightest[name] - 1) * 100 for name in names]
        rows.append([abstol, *(f"{table[abstol][name]:.5g}" for name in names), f"{max(moves):.3f}"])
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    for index, row in enumerate(rows):
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            print(rule)
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
