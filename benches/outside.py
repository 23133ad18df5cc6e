"""What make crossings and make mismatch share: their configurations under build/ and the rows they report on."""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def library_lines(main, benches, drawn=True):
    """The cells, SPICE options and the named benches of the sign-off configuration, as TOML lines. A drawn cell
    keeps its layout and extraction unless drawn is false."""
    library = main["library"]
    lines = ["[library]", "cells = " + json.dumps(library["cells"]), "schematic = " + json.dumps(library["schematic"])]
    lines += ['layout = ""', ""] if "layout" in library else [""]
    for cell in main.get("cell", []):
        lines += ["[[cell]]", f'name = "{cell["name"]}"', "schematic = " + json.dumps(cell["schematic"])]
        if drawn:
            lines += [f"{key} = {json.dumps(cell[key])}" for key in ("layout", "parasitics") if key in cell]
        lines.append("")
    lines += ["[spice]", "options = " + json.dumps(main["spice"]["options"]), ""]
    for bench in main["bench"]:
        if bench["name"] in benches:
            lines += ["[[bench]]"] + [f"{key} = {json.dumps(value)}" for key, value in bench.items()] + [""]
    return lines


def commit(paths=("cells", "layout", "benches")):
    """The commit that a run stands on, and whether the files it simulates had uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", *paths], cwd=ROOT, capture_output=True, text=True).stdout
    return (head or "unknown") + (f" with uncommitted changes to {', '.join(paths)}" if changed.strip() else "")


def locked_corner(name):
    """One corner of the locked limits, as TOML lines for a configuration outside CI."""
    corners = tomllib.loads((ROOT / "signoff" / "sawnec.limits.toml").read_text())["corner"]
    lines = ["[[corner]]"]
    for key, value in next(corner for corner in corners if corner["name"] == name).items():
        if isinstance(value, dict):
            lines.append(f"{key} = {{ " + ", ".join(f"{k} = {v}" for k, v in value.items()) + " }")
        else:
            lines.append(f"{key} = {json.dumps(value)}")
    return lines + [""]


def write_checked(config, lines, who):
    """Write the configuration and stop unless signoff reads it as valid."""
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text("\n".join(lines))
    done = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"{who}: {config.relative_to(ROOT)} is not valid: {(done.stdout + done.stderr).strip()}")


def rows():
    """The rows of the sign-off configuration by figure, the locked ones first."""
    found = {}
    for path in ("signoff/sawnec.limits.toml", "signoff/sawnec.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if not row.get("stretch"):
                found.setdefault(row["figure"], []).append(row)
    return found


def limit(row):
    """A row's bounds and unit as text, such as '>= 55 deg'."""
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(filter(None, parts)) + f" {row.get('unit', '')}".rstrip()
