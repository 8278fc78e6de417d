"""Run-time table of a signoff build folder, from the command and log files that
signoff leaves in each run folder: a run lasts from its command file's time stamp
to its log's last write. Prints a Markdown table of CPU minutes a bench (one ngspice
thread a run) and a line for the planted faults.

    python3 -m adcmeasure.runtimes build/signoff
"""

import os
import sys

from .records import RecordError

# the log whose command file starts a run, in the order they are looked for
STEPS = ("run", "command", "build", "patch", "post")


def run_seconds(folder):
    """Seconds of each step found in one run folder, {step: seconds}."""
    found = {}
    for step in STEPS:
        command = os.path.join(folder, f"{step}.log.cmd")
        log = os.path.join(folder, f"{step}.log")
        if os.path.exists(command):
            if not os.path.exists(log):
                raise RecordError(f"{log}: missing, the run never wrote its log")
            seconds = os.path.getmtime(log) - os.path.getmtime(command)
            if seconds < 0:
                raise RecordError(f"{log}: older than its command file")
            found[step] = seconds
    return found


def collect(root):
    """{(configuration, kind, bench): [seconds of each run]} for kind spec and faults.
    A fault's patch, build and runs are summed into one entry. A command bench counts
    its top-level command only, which holds its own sub-runs."""
    table = {}
    if not os.path.isdir(root):
        raise RecordError(f"{root}: no such folder")
    for config in sorted(os.listdir(root)):
        for kind in ("spec", "faults"):
            base = os.path.join(root, config, kind)
            if not os.path.isdir(base):
                continue
            for bench in sorted(os.listdir(base)):
                path = os.path.join(base, bench)
                if not os.path.isdir(path):
                    continue
                runs = []
                for folder, subfolders, _ in os.walk(path):
                    steps = run_seconds(folder)
                    if "run" in subfolders and kind == "faults":
                        # the fault's own signoff run only wraps the runs below it
                        steps.pop("run", None)
                    if steps:
                        runs.append(sum(steps.values()))
                        if "command" in steps:
                            subfolders.clear()
                if kind == "faults":
                    runs = [sum(runs)]
                table[(config, kind, bench)] = runs
    if not table:
        raise RecordError(f"{root}: no run folders")
    return table


def markdown(table):
    lines = ["| Configuration | Bench | Runs | Each | CPU minutes |", "|---|---|---|---|---|"]
    total = 0.0
    for (config, kind, bench), runs in sorted(table.items(), key=lambda item: -sum(item[1])):
        minutes = sum(runs) / 60.0
        total += minutes
        name = bench if kind == "spec" else f"fault {bench}"
        each = f"{min(runs):.0f} to {max(runs):.0f} s" if len(runs) > 1 else f"{runs[0]:.0f} s"
        lines.append(f"| {config} | {name} | {len(runs)} | {each} | {minutes:.1f} |")
    lines.append(f"| all | | | | {total:.1f} |")
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m adcmeasure.runtimes BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        text, _ = markdown(collect(argv[1]))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
