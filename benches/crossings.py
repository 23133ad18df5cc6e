#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings that the locked corners do not hold, and records the
figures in docs/crossings.md. The configuration it needs is written to build/crossings/crossings.toml.

Usage: python3 benches/crossings.py [--jobs N] [--benches a,b] [--crossings x,y]
"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

CROSSINGS = [
    # name, process, vdd, temp, passives, what it crosses
    ("ss_bcs_cold", "ss", 1.08, -20, "bcs", "slow transistors with low RC, 1.08 V, -20 C"),
    ("ss_bcs_hot", "ss", 1.08, 85, "bcs", "slow transistors with low RC, 1.08 V, 85 C"),
    ("ff_hot_low", "ff", 1.08, 85, "typ", "fast transistors at 85 C on 1.08 V"),
    ("tt_wcs", "tt", 1.2, 27, "wcs", "typical transistors with high RC"),
    ("tt_bcs", "tt", 1.2, 27, "bcs", "typical transistors with low RC"),
]
BENCHES = ["opamp_loop", "buffer_loop", "comparator", "track", "phases", "psrr"]


def write_config(root, out):
    main = tomllib.loads((root / "signoff" / "sawnec.toml").read_text())
    lines = ['# Written by benches/crossings.py: the crossings of the specification\'s ranges, outside CI.',
             'kind = "models"', 'kit = "ihp-sg13g2"', 'name = "crossings"', '',
             '[models]', 'no_liberty = "an analog IP judged by its benches; this configuration only prints figures"', '']
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ['[[corner]]', f'name = "{name}"', f'process = "{process}"', f'vdd = {vdd}', f'temp = {temp}']
        if passives != "typ":
            lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
        lines += [f'params = {{ dvdd = {vdd} }}', '']
    library = main["library"]
    lines += ['[library]', 'cells = [' + ", ".join(f'"{c}"' for c in library["cells"]) + ']',
              'schematic = [' + ", ".join(f'"{s}"' for s in library["schematic"]) + ']', '']
    for cell in main.get("cell", []):
        lines += ['[[cell]]', f'name = "{cell["name"]}"',
                  'schematic = [' + ", ".join(f'"{s}"' for s in cell["schematic"]) + ']', '']
    lines += ['[spice]', f'options = "{main["spice"]["options"]}"', '']
    for bench in main["bench"]:
        if bench["name"] in BENCHES:
            lines += ['[[bench]]'] + [f'{key} = {value!r}'.replace("'", '"') if isinstance(value, str)
                                      else f'{key} = {value}' for key, value in bench.items()] + ['']
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.toml").write_text("\n".join(lines))


def run(root, bench, crossing):
    print(f"crossings: {bench} at {crossing}", flush=True)
    done = subprocess.run(["signoff", "sim", "build/crossings/crossings.toml", bench, "--corner", crossing,
                           "--out", f"build/crossings/{bench}-{crossing}"], cwd=root, capture_output=True, text=True)
    line = next((l for l in done.stdout.splitlines() if l.startswith(f"{bench} {crossing}:")), None)
    if line is None:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return bench, crossing, None, tail[0]
    figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", line.split(":", 1)[1]))
    return bench, crossing, figures, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(c[0] for c in CROSSINGS))
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    write_config(root, root / "build" / "crossings")
    jobs = [(b, c) for b in args.benches.split(",") for c in args.crossings.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(root, *job), jobs))
    rows = ["# Crossings", "",
            f"Each block's shortest bench, run once by `make crossings` ({date.today()}) at the crossings of the",
            "specification's ranges that the locked corners do not hold. Figures are from the schematic netlists.", "",
            "| crossing | transistors, supply, temperature, passives |", "|---|---|"]
    rows += [f"| {n} | {p}, {v} V, {t} C, {r} ({w}) |" for n, p, v, t, r, w in CROSSINGS]
    rows += ["", "| bench | crossing | figures |", "|---|---|---|"]
    failed = 0
    for bench, crossing, figures, trouble in results:
        if figures is None:
            failed += 1
            rows.append(f"| {bench} | {crossing} | did not run: {trouble} |")
        else:
            rows.append(f"| {bench} | {crossing} | " + ", ".join(f"{k} {v}" for k, v in figures.items()) + " |")
    (root / "docs" / "crossings.md").write_text("\n".join(rows) + "\n")
    print(f"crossings: {len(results) - failed} runs recorded, {failed} failed; see docs/crossings.md")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
