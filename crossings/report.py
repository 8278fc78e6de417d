"""Writes doc/crossings.md from a signoff run of crossings/crossings.toml."""

import csv
import datetime
import subprocess
import sys
import tomllib

BLOCKS = {
    "ota_ac": "OTA and bias",
    "cmfb_ac": "CMFB",
    "ron_sweep": "bootstrap and residue switch",
    "comparator": "comparators and reference ladder",
    "mdac_settle": "MDAC (switches, capacitor array, OTA)",
    "sampler": "input bootstraps and set A",
}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(config_path, values_path, output_path):
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]

    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    run = f"`make crossings` on commit {commit}{' with local changes' if dirty else ''}, {datetime.date.today()}"

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once with nominal devices (the OTA, the CMFB and",
        "the capacitor array from their extracted layouts, the other blocks on the schematic), at",
        "the corners where process, supply, temperature and the passives pull apart, and",
        "held to the specification's limits. These runs are outside CI. The table is",
        f"written by crossings/report.py from the run named below.",
        "",
        f"Run: {run}.",
        "",
        "| Block | Bench | Crossing | Figure | Value | Limit | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    missing = 0
    for name, row in rows.items():
        bench, figure = row["figure"].split(".")
        results = found.get(name, [])
        for corner in corners:
            here = [(where, value) for where, value in results if where.split()[0] == corner]
            if not here:
                missing += 1
                lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {corner} | {figure} | none | {limit_text(row)} | no value, run failed |")
            for where, value in here:
                conditions = " ".join(where.split()[1:])
                crossing = f"{corner} {conditions}".strip()
                verdict = "met" if met(row, value) else "missed"
                lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | {crossing} | {figure} | {value:g} | {limit_text(row)} | {verdict} |")
    lines += [
        "",
        "| Crossing | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |")
    with open(output_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
