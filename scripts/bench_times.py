#!/usr/bin/env python3
"""CPU time of each bench of a signoff run."""

import re
import sys
from pathlib import Path

TIME = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")
CPU_S = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def main(folder):
    """python3 scripts/bench_times.py [build/signoff/rotaz]: a Markdown table for the README, summed per bench over
    every corner and sample. A command bench that prints cpu_s (trim, model: the CPU of its ngspice processes, from
    os.wait4) counts that; for a deck, each ngspice run is single-threaded and its 'Total elapsed time' stands for
    its CPU time, above it by as much as the machine was oversubscribed (the model bench runs three decks at
    once)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not there: run `signoff run signoff/rotaz.toml` first")
    print("| bench | runs | ngspice CPU time (s) |\n|---|---|---|")
    total = 0.0
    # A bench without any such line (the seq bench runs Icarus, not ngspice) shows its runs and no time, never 0.
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [p for p in bench.iterdir() if p.is_dir()]
        times = []
        for run in runs:
            command = run / "command.log"
            cpu = CPU_S.findall(command.read_text(errors="replace")) if command.is_file() else []
            if cpu:
                times.append(float(cpu[-1]))
            else:
                times += [float(m) for log in run.glob("*.log") for m in TIME.findall(log.read_text(errors="replace"))]
        total += sum(times)
        print(f"| {bench.name} | {len(runs)} | {sum(times):.0f} |" if times else f"| {bench.name} | {len(runs)} | (no ngspice) |")
    print(f"| all | | {total:.0f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rotaz")
