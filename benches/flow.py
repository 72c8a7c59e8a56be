#!/usr/bin/env python3
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as layout_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "flow", "run.sh")
DRC_DECK = os.path.join("sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
TOP = "korclk_logic"
CORNERS = ("slow", "fast")

# Power is read at the typical corner. An RTL dump names registers and hierarchy that the flat
# routed netlist lacks, so the routed netlist itself is simulated in lock against the analog model,
# and every pin, clock tree and hold buffers included, takes its activity from that run.
TYPICAL_LIBERTY = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                               "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = tuple(os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name)
                    for name in ("primitives.v", "sky130_fd_sc_hd.v"))
PARAMS = os.path.join(ROOT, "model", "nominal_params.txt")
ACTIVITY_BENCH = "activity_tb"
ACTIVITY_SCOPE = f"{ACTIVITY_BENCH}/dut"
# 2,000 reference cycles: a 100 us dump moved the total by less than 0.1 %
SETTLE_US = 10.0
WINDOW_US = 20.0
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_KINDS = ("internal", "switching", "leakage", "total")
# OpenSTA's read_vcd: no time in the dump, a clock pin that never toggles, a clock's period off
# the SDC's
VCD_WARNINGS = ("STA-1450", "STA-1452", "STA-1453")

# via1 and via2 of the routing: a GDS streamed without the LEF's vias holds neither
ROUTING_VIAS = ((68, 44), (69, 44))


class FlowError(RuntimeError):
    pass


def need_tools():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise FlowError(f"PDK_ROOT must point at a folder holding sky130A (now: {pdk!r})")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME must point at OpenROAD-flow-scripts' flow folder (now: {flow_home!r})")
    for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"tool '{tool}' is not on PATH")


def run_logged(command, log_path, env=None):
    with open(log_path, "w") as log:
        rc = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    if rc != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        raise FlowError(f"{' '.join(command[:2])} ended with status {rc} (see {log_path}):\n{''.join(tail)}")


# reading reports

def flow_variables(text, names):
    """ORFS print-NAME lines ('NAME: value') as a dict; every name must be there and set."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow did not print {', '.join(missing)}")
    return found


def slacks(text):
    """setup_slack_ns and hold_slack_ns from one corner's STA log; both must be finite."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        matches = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(matches) != 1:
            raise FlowError(f"{name} appears {len(matches)} times in the STA log")
        try:
            value = float(matches[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {matches[0]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} is {matches[0]}: no path was timed")
        found[name] = value
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError("the STA log holds an error")
    return found


def drc_counts(report_path):
    """Violations of each rule in a KLayout report database."""
    try:
        root = ElementTree.parse(report_path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"DRC report {report_path} cannot be read: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{report_path} is not a KLayout report database")
    counts = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        rule = (item.findtext("category") or "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def routing_vias(gds_path):
    layout = layout_db.Layout()
    layout.read(gds_path)
    top = layout.cell(TOP)
    if top is None:
        raise FlowError(f"{gds_path} has no cell {TOP}")
    counts = []
    for layer, datatype in ROUTING_VIAS:
        index = layout.find_layer(layer, datatype)
        shapes = 0
        if index is not None:
            found = top.begin_shapes_rec(index)
            while not found.at_end():
                shapes += 1
                found.next()
        counts.append(shapes)
    return counts


def activity_window(text):
    """lock_us and window_us from the activity bench's closing line, printed once."""
    matches = re.findall(r"^activity lock_us (\S+) window_us (\S+)$", text, re.M)
    if len(matches) != 1:
        raise FlowError(f"the activity bench printed its window {len(matches)} times")
    try:
        lock_us, window_us = (float(value) for value in matches[0])
    except ValueError:
        raise FlowError(f"the activity bench's window is not a number: {matches[0]}") from None
    if not (math.isfinite(lock_us) and math.isfinite(window_us) and window_us > 0):
        raise FlowError(f"the activity bench's window is {matches[0]}")
    return {"lock_us": lock_us, "window_us": window_us}


def power_log(text):
    """Pins annotated by read_vcd; an error or a warning about the dump's clocks or time fails."""
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError("the power log holds an error")
    for code in VCD_WARNINGS:
        found = re.search(rf"^\[WARNING {code}\].*$", text, re.M)
        if found:
            raise FlowError(f"read_vcd: {found.group(0)}")
    matches = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.M)
    if len(matches) != 1 or int(matches[0]) == 0:
        raise FlowError("read_vcd annotated no pin")
    return int(matches[0])


def annotation(text):
    """Pins annotated from the dump, from report_activity_annotation -report_unannotated. A pin
    that the dump left out fails, except a diode's, which has no power of its own."""
    counts = dict(re.findall(r"^(\w+)\s+(\d+)$", text, re.M))
    if "vcd" not in counts or int(counts["vcd"]) == 0:
        raise FlowError("no pin has an activity from the dump")
    listed = text.partition("Unannotated pins:")[2].split()
    if len(listed) != int(counts.get("unannotated", 0)):
        raise FlowError("the annotation report's list and count of unannotated pins disagree")
    missed = [pin for pin in listed if not pin.endswith("/DIODE")]
    if missed:
        raise FlowError(f"{len(missed)} pins without an activity from the dump, such as {missed[:3]}")
    return int(counts["vcd"])


def power_table(text):
    """report_power -format json as {group: {kind: W}}, with the total; every value must be a
    finite number, not negative, and the total above zero."""
    try:
        report = json.loads(text)
    except ValueError as error:
        raise FlowError(f"the power report cannot be read: {error}") from None
    table = {}
    for group in POWER_GROUPS + ("Total",):
        row = report.get(group) if isinstance(report, dict) else None
        if not isinstance(row, dict):
            raise FlowError(f"the power report has no group {group}")
        table[group] = {}
        for kind in POWER_KINDS:
            value = row.get(kind)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise FlowError(f"the power report's {group} {kind} is {value!r}")
            table[group][kind] = float(value)
    total = table["Total"]["total"]
    if total <= 0:
        raise FlowError("the power report's total is zero")
    parts = sum(table["Total"][kind] for kind in ("internal", "switching", "leakage"))
    groups = sum(table[group]["total"] for group in POWER_GROUPS)
    if abs(parts - total) > 1e-3 * total or abs(groups - total) > 1e-3 * total:
        raise FlowError("the power report's parts do not add up to its total")
    return table


# steps

def place_and_route(logs):
    run_logged([RUN], os.path.join(logs, "flow.log"))
    names = ("RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE")
    out = subprocess.run([RUN] + [f"print-{name}" for name in names], cwd=ROOT,
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise FlowError(f"flow/run.sh print-... ended with status {out.returncode}: {out.stderr[-500:]}")
    variables = flow_variables(out.stdout, names)
    results = variables["RESULTS_DIR"]
    files = {kind: os.path.join(results, f"6_final.{kind}") for kind in ("odb", "spef", "gds", "v")}
    for path in files.values():
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise FlowError(f"the flow wrote no {path}")
    return variables, files


def timing(variables, files, logs):
    worst = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner: one Liberty file expected, not {liberty}")
        reports = os.path.join(logs, f"sta_{corner}")
        os.makedirs(reports, exist_ok=True)
        env = dict(os.environ, KORCLK_LIBERTY=liberty[0], KORCLK_DESIGN=files["odb"],
                   KORCLK_SPEF=files["spef"], KORCLK_SDC=variables["SDC_FILE"], KORCLK_REPORTS=reports)
        log_path = os.path.join(reports, "sta.log")
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                    os.path.join(ROOT, "flow", "sta.tcl")], log_path, env)
        with open(log_path) as log:
            found = slacks(log.read())
        print(f"{corner}: setup slack {found['setup_slack_ns']:.3f} ns, "
              f"hold slack {found['hold_slack_ns']:.3f} ns")
        for name, value in found.items():
            worst[name] = min(worst.get(name, value), value)
    return worst


def activity(files, logs):
    """A gate-level run of the routed netlist against the analog model, dumped while locked."""
    pdk = os.environ["PDK_ROOT"]
    model = [os.path.join(ROOT, "model", "rn_pkg.sv")]
    model += sorted(glob.glob(os.path.join(ROOT, "model", "*_rn.sv")))
    sources = ([os.path.join(pdk, path) for path in CELL_MODELS] + [files["v"]] + model
               + [os.path.join(ROOT, "flow", f"{ACTIVITY_BENCH}.sv")])
    for path in sources + [PARAMS]:
        if not os.path.isfile(path):
            raise FlowError(f"the activity bench needs {path}")
    vvp = os.path.join(logs, f"{ACTIVITY_BENCH}.vvp")
    vcd = os.path.join(logs, "activity.vcd")
    for path in (vvp, vcd):
        if os.path.exists(path):
            os.remove(path)

    # Flip-flops get a 50 ps clock-to-Q and every gate none, so that data never races the clock
    # tree's buffers in a run without timing. Glitches are therefore not counted.
    run_logged(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-s", ACTIVITY_BENCH,
                "-o", vvp] + sources, os.path.join(logs, "activity_compile.log"))
    log_path = os.path.join(logs, "activity.log")
    run_logged(["vvp", "-n", vvp, f"+params={PARAMS}", f"+vcd={vcd}", f"+settle_us={SETTLE_US}",
                f"+window_us={WINDOW_US}"], log_path)
    with open(log_path) as log:
        window = activity_window(log.read())
    if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
        raise FlowError(f"the activity bench wrote no {vcd}")
    start = window["lock_us"] + SETTLE_US
    print(f"activity: routed netlist locked at /32 at {window['lock_us']:.2f} us, "
          f"dumped {start:.2f} to {start + window['window_us']:.2f} us")
    return vcd


def power(variables, files, vcd, logs):
    reports = os.path.join(logs, "power_typical")
    os.makedirs(reports, exist_ok=True)
    for name in ("annotation.txt", "power.txt", "power.json"):
        if os.path.exists(os.path.join(reports, name)):
            os.remove(os.path.join(reports, name))
    env = dict(os.environ, KORCLK_LIBERTY=os.path.join(os.environ["PDK_ROOT"], TYPICAL_LIBERTY),
               KORCLK_DESIGN=files["odb"], KORCLK_SPEF=files["spef"], KORCLK_SDC=variables["SDC_FILE"],
               KORCLK_VCD=vcd, KORCLK_VCD_SCOPE=ACTIVITY_SCOPE, KORCLK_REPORTS=reports)
    log_path = os.path.join(reports, "sta.log")
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                os.path.join(ROOT, "flow", "power.tcl")], log_path, env)
    with open(log_path) as log:
        power_log(log.read())
    try:
        with open(os.path.join(reports, "annotation.txt")) as report:
            annotated = annotation(report.read())
        with open(os.path.join(reports, "power.json")) as report:
            table = power_table(report.read())
    except OSError as error:
        raise FlowError(f"a power report cannot be read: {error}") from None
    print(f"power at tt, 25 C, 1.80 V, routed parasitics: {annotated} pins annotated from the dump")
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        row = table[group]
        print(f"power {group.lower()}: internal {row['internal'] * 1e3:.4f} mW, "
              f"switching {row['switching'] * 1e3:.4f} mW, leakage {row['leakage'] * 1e9:.2f} nW, "
              f"total {row['total'] * 1e3:.4f} mW")
    return table


def drc(files, logs):
    vias = routing_vias(files["gds"])
    if min(vias) == 0:
        raise FlowError(f"{files['gds']} lacks routing vias (via1, via2: {vias})")
    report = os.path.join(logs, "drc.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    deck = os.path.join(os.environ["PDK_ROOT"], DRC_DECK)
    run_logged(["klayout", "-b", "-r", deck, "-rd", f"input={files['gds']}", "-rd", f"report={report}",
                "-rd", f"top_cell={TOP}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                "-rd", "thr=2"], os.path.join(logs, "drc.log"))
    counts = drc_counts(report)
    for rule, count in sorted(counts.items()):
        print(f"drc {rule}: {count}")
    return sum(counts.values())


def main():
    try:
        need_tools()
        # run.sh empties build/flow, so the bench's own logs go beside it
        logs = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_bench")
        os.makedirs(logs, exist_ok=True)
        variables, files = place_and_route(logs)
        worst = timing(variables, files, logs)
        violations = drc(files, logs)
        table = power(variables, files, activity(files, logs), logs)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")
    total = table["Total"]
    print(f"logic_power_mw = {total['total'] * 1e3:.4f}")
    print(f"logic_internal_mw = {total['internal'] * 1e3:.4f}")
    print(f"logic_switching_mw = {total['switching'] * 1e3:.4f}")
    print(f"logic_leakage_nw = {total['leakage'] * 1e9:.2f}")
    for group in ("Sequential", "Combinational", "Clock"):
        print(f"logic_{group.lower()}_mw = {table[group]['total'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
