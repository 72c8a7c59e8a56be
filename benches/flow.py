#!/usr/bin/env python3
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
    for tool in ("make", "yosys", "openroad", "klayout"):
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
    files = {kind: os.path.join(results, f"6_final.{kind}") for kind in ("odb", "spef", "gds")}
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
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    main()
