#!/usr/bin/env python3
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "nominal_params.txt")
BENCHES = ("integral_tb", "reset_tb", "logic_tb")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?\d+)\s*$")
FRACTION = re.compile(r"^\s*localparam\s+int\s+F\s*=\s*(\d+)\s*;", re.MULTILINE)


class BenchError(Exception):
    pass


def figures(text, names):
    """The integer figures `names` printed as "name = N" lines; the last line of each wins.
    A missing or unreadable figure raises BenchError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the simulation's output")
    return {name: found[name] for name in names}


def fraction_bits(text):
    """The integral path's fraction width F as korclk_logic sets it. A missing or second
    definition raises BenchError."""
    found = FRACTION.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one 'localparam int F = N;' in korclk_logic, found {len(found)}")
    return int(found[0])


def sources():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    package = os.path.join(ROOT, "model", "rn_pkg.sv")
    model = sorted(glob.glob(os.path.join(ROOT, "model", "*_rn.sv")))
    if not rtl:
        raise BenchError("no rtl/*.sv")
    if not os.path.exists(package) or not model:
        raise BenchError("the real-number model (model/rn_pkg.sv, model/*_rn.sv) is missing")
    if not os.path.exists(PARAMS):
        raise BenchError(f"no parameter file {PARAMS}")
    return rtl, [package] + model


def run(work, name, files, args, names, defines=()):
    vvp = os.path.join(work, f"{name}.vvp")
    log = os.path.join(work, f"{name}.log")
    compile_command = ["iverilog", "-g2012", "-s", name, "-o", vvp] + list(defines) + files
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, cwd=work)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    # the totals are printed once at the end, so the sub-benches' own figure lines are held back
    for line in result.stdout.splitlines():
        if not FIGURE.match(line.strip()):
            print(line)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with exit {result.returncode} on {name} (log {log})")
    return figures(result.stdout, names)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: SIGNOFF_DIR is not set (run through signoff)", file=sys.stderr)
        return 2
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 2
    os.makedirs(work, exist_ok=True)
    for bench in BENCHES:
        for suffix in (".vvp", ".log"):
            path = os.path.join(work, bench + suffix)
            if os.path.exists(path):
                os.remove(path)

    try:
        rtl, model = sources()
        params = [f"+params={PARAMS}"]
        # the integral bench runs at the design's own fraction width
        with open(os.path.join(ROOT, "rtl", "korclk_logic.sv")) as handle:
            f_bits = fraction_bits(handle.read())
        print(f"integral bench at F = {f_bits}")
        unit = run(work, "integral_tb", [os.path.join(ROOT, "rtl", "integral.sv"),
                                         os.path.join(ROOT, "tb", "integral_tb.sv")], [], ["failures"],
                   [f"-Pintegral_tb.F={f_bits}"])
        reset = run(work, "reset_tb", model + rtl + [os.path.join(ROOT, "tb", "reset_tb.sv")],
                    params, ["failures"])
        system = run(work, "logic_tb", model + rtl + [os.path.join(ROOT, "tb", "logic_tb.sv")],
                     params, ["failures", "slow_ref_errors"])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"integral_failures = {unit['failures']}")
    print(f"reset_failures = {reset['failures']}")
    print(f"failures = {unit['failures'] + reset['failures'] + system['failures']}")
    print(f"slow_ref_errors = {system['slow_ref_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
