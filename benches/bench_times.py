#!/usr/bin/env python3
import os
import sys

# CPU minutes a bench may take in a whole run, faults' reruns included; pre, flow and converge came
# after the plan's table and their budgets are the project's own
BUDGET_MIN = {"loop": 65, "model": 30, "sign": 15, "spe": 20, "div": 14, "vco": 12, "pump": 8, "spur": 8,
              "crossing": 5, "logic": 1, "pre": 12, "flow": 16, "converge": 35}


def read_time(path):
    values = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2 or parts[0] not in ("wall_s", "cpu_s"):
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            values[parts[0]] = float(parts[1])
    if set(values) != {"wall_s", "cpu_s"}:
        raise ValueError(f"{path}: wall_s or cpu_s missing")
    return values["wall_s"], values["cpu_s"]


def collect(build, table=None):
    """Per bench: runs, summed wall, longest run's wall, summed CPU (seconds); a bench of the same
    name in a second configuration's folder adds to the first's."""
    table = {} if table is None else table
    for top, _, files in os.walk(build):
        if "bench_time.txt" not in files:
            continue
        parts = os.path.relpath(top, build).split(os.sep)
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = parts[parts.index("spec") + 1]
        wall, cpu = read_time(os.path.join(top, "bench_time.txt"))
        runs, wall_sum, wall_max, cpu_sum = table.get(bench, (0, 0.0, 0.0, 0.0))
        table[bench] = (runs + 1, wall_sum + wall, max(wall_max, wall), cpu_sum + cpu)
    return table


def main():
    builds = sys.argv[1:] or ["build/signoff/korclk"]
    table = {}
    for build in builds:
        if not os.path.isdir(build):
            sys.exit(f"error: no run folder {build}")
        before = sum(entry[0] for entry in table.values())
        collect(build, table)
        if sum(entry[0] for entry in table.values()) == before:
            sys.exit(f"error: no bench_time.txt under {build}")
    print(f"CPU and wall time of {' and '.join(builds)}")
    print(f"{'bench':<10} {'runs':>5} {'wall min (sum)':>15} {'longest run min':>16} {'CPU min':>8} {'budget':>7}")
    total_cpu = 0.0
    for bench in sorted(table, key=lambda b: -table[b][3]):
        runs, wall_sum, wall_max, cpu = table[bench]
        total_cpu += cpu
        print(f"{bench:<10} {runs:>5} {wall_sum / 60:>15.1f} {wall_max / 60:>16.1f} {cpu / 60:>8.1f}"
              f" {budget_text(bench):>7}{over(bench, cpu)}")
    total = sum(BUDGET_MIN.values())
    print(f"{'all':<10} {'':>5} {'':>15} {'':>16} {total_cpu / 60:>8.1f} {total:>7}"
          f"{'  over' if total_cpu / 60 > total else ''}")


def budget_text(bench):
    return str(BUDGET_MIN[bench]) if bench in BUDGET_MIN else "none"


def over(bench, cpu_s):
    return "  over" if bench not in BUDGET_MIN or cpu_s / 60 > BUDGET_MIN[bench] else ""


if __name__ == "__main__":
    main()
