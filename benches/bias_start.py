#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "bias_start")

# the first copy's supply ramps from 0 at t = 0; the second copy's supply is on from the start and
# its en steps at 1 us
RAMP = 20e-9
EN_STEP = 1e-6
EN_EDGE = 1e-9
STOP = 3e-6
STEP = 1e-9
OFF = (0.5e-6, 0.99e-6)

# settled currents are the last 0.5 us, checked against the 0.5 us before; a start-up ends when both
# currents first reach 99 % of their settled values, and must end before that earlier window
SETTLED = (2.5e-6, 3.0e-6)
EARLIER = (2.0e-6, 2.5e-6)
DRIFT = 1e-3
SHARE = 0.99
# a bias left in its zero-current state gives nanoamperes
MIN_CURRENT = 10e-6

# loads as in the loop: the VCO core's tail diode on ib_vco, the pump's reference diode on ib_cp
VCO_DIODE = "sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2"
PUMP_DIODE = "sky130_fd_pr__nfet_01v8 w=8 l=1"
STARTER = "xmst1.msky130_fd_pr__pfet_01v8_lvt"

COLUMNS = ["corner", "process", "vdd (V)", "temp (C)", "res/cap", "start-up from the ramp (us)",
           "start-up from en (us)", "ib_vco (uA)", "ib_cp (uA)", "start-up device running (pA)",
           "its peak (uA)", "supply with en low (nA)", "supply running (uA)"]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class StartError(Exception):
    pass


# corners

def corners():
    with open(os.path.join(ROOT, "signoff", "korclk.limits.toml"), "rb") as f:
        table = {c["name"]: dict(process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                                 res=c.get("res", "typical"), cap=c.get("cap", "typical"))
                 for c in tomllib.load(f)["corner"]}
    # the crossings of the specification's ranges, as in doc/crossings.md
    for name, process, temp in (("ss_cold", "ss", -40.0), ("ff_hot", "ff", 125.0)):
        for res in ("high", "low"):
            for cap in ("high", "low"):
                table[f"{name}_{res[0]}{cap[0]}"] = dict(process=process, vdd=1.71, temp=temp,
                                                         res=res, cap=cap)
    return table


def check_setup():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise StartError(f"PDK_ROOT must point at a folder holding sky130A (now: '{pdk}')")
    if not shutil.which("ngspice"):
        raise StartError("tool 'ngspice' is not on PATH")
    return pdk


def header(pdk, corner):
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    nominal = {"typical": "nom"}
    files = [f"{kit}/continuous/parameters_fet_{process}.spice",
             f"{kit}/continuous/parameters_res_{nominal.get(res, res)}.spice",
             f"{kit}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice"]
    files += [f"{kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"{kit}/corners/{process}.spice", f"{kit}/corners/{process}/specialized_cells.spice",
              f"{kit}/rescap/res_{res}__cap_{cap}.spice", f"{kit}/rescap/res_{res}__cap_{cap}__lin.spice"]
    missing = [path for path in files if not os.path.isfile(path)]
    if missing:
        raise StartError(f"the kit file {missing[0]} is missing")
    return [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            *[f".include {path}" for path in files],
            ".option seed=1", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]


# deck

def copy(case, supply, enable, filter_supply):
    return [f"Xlf{case} vctl{case} vmid{case} {filter_supply} 0 lf_prop",
            f"Xb{case} {enable} vmid{case} ibv{case} ibc{case} {supply} 0 bias",
            f"Vmv{case} ibv{case} dv{case} 0",
            f"XMv{case} dv{case} dv{case} 0 0 {VCO_DIODE}",
            f"Vmc{case} ibc{case} dc{case} 0",
            f"XMc{case} dc{case} dc{case} 0 0 {PUMP_DIODE}"]


def measures(case, start):
    # the channel current, read from the device itself: an ammeter at its drain would also carry the
    # picoamperes that gmin passes across the reverse-biased drain junction
    lines = [f"let ist{case} = @m.xb{case}.{STARTER}[id]"]
    for kind in ("v", "c"):
        current = f"i(vm{kind}{case})"
        lines += [f"meas tran ib{kind}{case} avg {current} from={SETTLED[0]:.4e} to={SETTLED[1]:.4e}",
                  f"meas tran ib{kind}{case}_earlier avg {current} from={EARLIER[0]:.4e} to={EARLIER[1]:.4e}",
                  f"let limit{kind}{case} = {SHARE} * ib{kind}{case}",
                  f"meas tran t{kind}{case} when {current}=limit{kind}{case} rise=1 from={start:.4e}"]
    lines += [f"meas tran ist{case}_running avg ist{case} from={SETTLED[0]:.4e} to={SETTLED[1]:.4e}",
              f"meas tran ist{case}_peak max ist{case} from={start:.4e}"]
    return lines


def deck(pdk, name, corner):
    results = [f"{quantity}{case}{tail}" for case in ("a", "b")
               for quantity, tail in (("ibv", ""), ("ibv", "_earlier"), ("ibc", ""), ("ibc", "_earlier"),
                                      ("tv", ""), ("tc", ""), ("ist", "_running"), ("ist", "_peak"))]
    results += ["idd_off", "idd_on"]
    lines = [f"* bias start-up at {name}: supply ramp (a) and en step (b)",
             *header(pdk, corner),
             f".include {os.path.join(ROOT, 'cells', 'bias.spice')}",
             f".include {os.path.join(ROOT, 'cells', 'lf_prop.spice')}",
             ".options method=trap reltol=1e-4",
             "",
             "* supply ramp, en tied to the supply",
             f"Vdda vdda 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
             *copy("a", "vdda", "vdda", "vdda"),
             "",
             "* en step into a powered supply, the filter on a source of its own",
             "Vddb vddb 0 {vdd}",
             "Vdlb vdlb 0 {vdd}",
             f"Venb enb 0 pwl(0 0 {EN_STEP:.4e} 0 {EN_STEP + EN_EDGE:.4e} {{vdd}})",
             *copy("b", "vddb", "enb", "vdlb"),
             "",
             ".control",
             "set num_threads=1",
             f"save all @m.xba.{STARTER}[id] @m.xbb.{STARTER}[id]",
             f"tran {STEP:.1e} {STOP:.4e}",
             *measures("a", 0.0),
             *measures("b", EN_STEP),
             f"meas tran idd_off avg i(vddb) from={OFF[0]:.4e} to={OFF[1]:.4e}",
             f"meas tran idd_on avg i(vddb) from={SETTLED[0]:.4e} to={SETTLED[1]:.4e}",
             *[f'echo "result {key} $&{key}"' for key in results],
             "quit",
             ".endc",
             ".end"]
    return lines, results


# runs

def simulate(pdk, name, corner):
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    lines, keys = deck(pdk, name, corner)
    path = os.path.join(folder, "start.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")

    # ngspice is pointed at the folder's .spiceinit, as signoff points it at its own start-up file
    log = os.path.join(folder, "start.log")
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env, stdout=f,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    with open(log, errors="replace") as f:
        text = f.read()
    bad = [ln.strip() for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower() or "no such vector" in ln.lower()]
    if rc != 0 or bad:
        raise StartError(f"{name}: ngspice failed (exit {rc}): " + "; ".join(bad[:3]) + f" (log {log})")

    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise StartError(f"{name}: unparsed line '{line.strip()}' (log {log})")
    missing = [key for key in keys if key not in found]
    if missing:
        raise StartError(f"{name}: no measure of {', '.join(missing)} (log {log})")
    return found


def judge(name, found):
    figures = {}
    for case, start in (("a", 0.0), ("b", EN_STEP)):
        for kind, label in (("v", "ib_vco"), ("c", "ib_cp")):
            settled, earlier = found[f"ib{kind}{case}"], found[f"ib{kind}{case}_earlier"]
            when = found[f"t{kind}{case}"]
            if settled < MIN_CURRENT:
                raise StartError(f"{name}: {label} settles at {settled * 1e6:.3f} uA, the bias did not start")
            if abs(settled / earlier - 1) > DRIFT:
                raise StartError(f"{name}: {label} still moves {100 * (settled / earlier - 1):+.3f} % "
                                 f"between the last two windows")
            if not start < when < EARLIER[0]:
                raise StartError(f"{name}: {label} reaches {100 * SHARE:g} % at {when * 1e6:.3f} us, "
                                 f"outside {start * 1e6:g} to {EARLIER[0] * 1e6:g} us")
        figures[case] = max(found[f"tv{case}"], found[f"tc{case}"]) - start
    for kind, label in (("v", "ib_vco"), ("c", "ib_cp")):
        ramp, step = found[f"ib{kind}a"], found[f"ib{kind}b"]
        if abs(ramp / step - 1) > DRIFT:
            raise StartError(f"{name}: {label} settles at {ramp * 1e6:.3f} uA after the ramp and "
                             f"{step * 1e6:.3f} uA after the en step")
    return figures


def main():
    table = corners()
    parser = argparse.ArgumentParser(description="start-up of the bias block at the sign-off corners and crossings")
    parser.add_argument("corner", nargs="*", default=list(table), help="default: all eleven")
    chosen = parser.parse_args().corner
    unknown = [name for name in chosen if name not in table]
    start = time.monotonic()
    try:
        if unknown:
            raise StartError(f"unknown corner {', '.join(unknown)} (known: {', '.join(table)})")
        pdk = check_setup()
    except StartError as error:
        print(f"bias start: {error}", file=sys.stderr)
        sys.exit(2)

    print(f"bias start-up, {RAMP * 1e9:g} ns supply ramp and en step at {EN_STEP * 1e6:g} us, "
          f"{STOP * 1e6:g} us runs, times to {100 * SHARE:g} % of both settled currents")
    print()
    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    failures = []
    for name in chosen:
        corner = table[name]
        try:
            found = simulate(pdk, name, corner)
            figures = judge(name, found)
        except (StartError, OSError) as error:
            failures.append(str(error))
            print(f"| {name} | failed |" + " |" * (len(COLUMNS) - 2), flush=True)
            continue
        print(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
              f"{corner['res']}/{corner['cap']} | {figures['a'] * 1e6:.3f} | {figures['b'] * 1e6:.3f} | "
              f"{found['ibva'] * 1e6:.2f} | {found['ibca'] * 1e6:.2f} | "
              f"{found['ista_running'] * 1e12:.3f} | {found['ista_peak'] * 1e6:.2f} | "
              f"{-found['idd_off'] * 1e9:.2f} | {-found['idd_on'] * 1e6:.1f} |", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print()
    print(f"wall {time.monotonic() - start:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s "
          f"(every ngspice run, one at a time)")
    for failure in failures:
        print(f"bias start: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
