#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from run import RunError, reduce_fine_bank, run_spice  # noqa: E402

OUT = os.path.join(ROOT, "build", "block_power")
LEAF_CELLS = ["bias", "lf_prop", "coil", "vco_core", "varactor_prop", "band_bank", "fine_bank",
              "vco_buf", "mc_logic", "retime", "det_driver", "pfd", "cp", "bbpd"]
DRAWN = ["prescaler23", "div2"]
RATIOS = [32, 33]
F_REF = 100e6
STEP = "6p"
KICK = "Ikick outp outn PULSE(0 2m 10p 10p 10p 100p 1)"

# oscillator deck: the bias and the fine bank's off switches settle in 75 ns, then five divider
# periods are averaged
OSC_WARM = 75e-9
OSC_PERIODS = 5
# band search: 12 ns of warm-up, then 24 tank periods; the chosen band and code must hold the
# target within a few fine steps
SEARCH_WARM = 12e-9
SEARCH_PERIODS = 24
F_TOLERANCE = 0.003
# phase deck: the pump's replica loop settles in 200 ns, then five reference periods are averaged
PHASE_FROM, PHASE_TO = 300e-9, 350e-9
REF_EDGE = 50e-12
REF_OHM = 50

# the loop bench's ten-cycle figures (mW) from the datasheet's power table
LOOP_MW = {("tt", 32): 14.64, ("tt", 33): 14.67, ("ss_hot", 32): 12.52, ("ss_hot", 33): 12.51,
           ("ff_cold", 32): 16.06, ("ff_cold", 33): 16.10}

# table rows: (deck, source, block, supply)
ROWS = [("osc", "bias", "bias", "vdda"), ("osc", "lf", "lf_prop", "vdda"),
        ("osc", "core", "vco_core", "vdda"), ("osc", "band", "band_bank", "vdda"),
        ("osc", "fine", "fine_bank", "vdda"), ("osc", "buf", "vco_buf", "vdda"),
        ("osc", "pre", "prescaler23", "vddd"), ("osc", "d1", "div2, stage 1", "vddd"),
        ("osc", "d2", "div2, stage 2", "vddd"), ("osc", "d3", "div2, stage 3", "vddd"),
        ("osc", "d4", "div2, stage 4", "vddd"), ("osc", "mc", "mc_logic", "vddd"),
        ("osc", "rt", "retime", "vddd"), ("osc", "ddiv", "det_driver, div", "vddd"),
        ("phase", "refbuf", "reference buffer (buf_1)", "vddd"),
        ("phase", "dref", "det_driver, ref", "vddd"), ("phase", "pfd", "pfd", "vddd"),
        ("phase", "cp", "cp", "vdda"), ("phase", "bb", "bbpd", "vdda"),
        ("phase", "flop", "early capture flop (bench load)", "vddd")]


class BlockError(Exception):
    pass


def read(path):
    with open(path) as f:
        return f.read()


# set-up

def check_setup():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise BlockError(f"PDK_ROOT must point at a folder holding sky130A (now: '{pdk}')")
    for tool in ("ngspice", "magic"):
        if not shutil.which(tool):
            raise BlockError(f"tool '{tool}' is not on PATH")
    for cell in DRAWN:
        gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
        if not os.path.isfile(gds):
            raise BlockError(f"{gds} is missing: run make layout first")
    return pdk


def corner_settings(name):
    with open(os.path.join(ROOT, "signoff", "korclk.limits.toml"), "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f)["corner"]}
    if name not in corners:
        raise BlockError(f"corner '{name}' is not one of {', '.join(corners)}")
    corner = corners[name]
    return dict(process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                res=corner.get("res", "typical"), cap=corner.get("cap", "typical"))


def header(pdk, corner):
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    nominal = {"typical": "nom"}
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{nominal.get(res, res)}.spice",
             f".include {kit}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    for line in lines:
        path = line.split()[1] if line.startswith(".include") else None
        if path and not os.path.isfile(path):
            raise BlockError(f"the kit file {path} is missing")
    return lines


def extract(pdk, cell, folder):
    """The drawn cell flattened and extracted by Magic (capacitance only), with the schematic's
    port order."""
    script = os.path.join(folder, f"extract_{cell}.tcl")
    with open(script, "w") as f:
        f.write("\n".join([
            "crashbackups stop", "drc off",
            f"gds read {os.path.join(ROOT, 'build', 'layout', cell + '.gds')}",
            f"load {cell}", "select top cell", "expand", f"flatten {cell}_flat", f"load {cell}_flat",
            "extract no resistance", "extract do aliases", "extract all",
            "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
            "ext2spice cthresh 0", f"ext2spice -o {cell}_flat.spice", "quit -noprompt"]) + "\n")
    rc_file = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(folder, f"extract_{cell}.log"), "w") as log:
        rc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc_file, script], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    flat = os.path.join(folder, f"{cell}_flat.spice")
    if rc != 0 or not os.path.isfile(flat):
        raise BlockError(f"Magic did not extract {cell} (see extract_{cell}.log)")

    schematic = read(os.path.join(ROOT, "cells", cell + ".spice"))
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", schematic, re.M | re.I).group(1).split()
    body = []
    for line in read(flat).splitlines():
        line = line.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("C") and words[3] in ("0", "0f"):
            continue
        body.append(line)
    nets = {w for line in body for w in line.split()[1:]}
    missing = [p for p in ports if p not in nets]
    devices = sum(1 for line in body if line.startswith("X"))
    if missing or not devices:
        raise BlockError(f"the extracted {cell} has {devices} devices and lacks the ports {missing}")
    return [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}", *body, ".ends", ""]


def split_supplies(cell, supply):
    """cells/CELL.spice with each instance's supply on a port of its own (SUPPLY_INSTANCE)."""
    text = read(os.path.join(ROOT, "cells", cell + ".spice")).replace("\n+", " ")
    lines, added = [], []
    for line in text.splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if words and words[0].startswith("X") and supply in words[1:-1]:
            own = f"{supply}_{words[0][1:].lower()}"
            added.append(own)
            line = " ".join(own if w == supply else w for w in words)
        lines.append(line)
    out = []
    for line in lines:
        if line.lower().startswith(f".subckt {cell} "):
            words = [w for w in line.split() if w != supply]
            line = " ".join(words + added)
        out.append(line)
    return out, added


def netlist(pdk, folder):
    parts = []
    for cell in LEAF_CELLS:
        parts += [f"* {cell}", read(os.path.join(ROOT, "cells", cell + ".spice"))]
    for cell in DRAWN:
        parts += extract(pdk, cell, folder)
    vco, vco_supplies = split_supplies("vco", "vdda")
    divider, div_supplies = split_supplies("divider", "vddd")
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as f:
        f.write("\n".join(parts + vco + divider) + "\n")
    return path, vco_supplies, div_supplies


# decks

def control(tstop, measures, results):
    # the transient fallback of the operating point is bounded, as in the loop bench, and run_spice
    # runs a deck again with the other solver when it was needed
    lines = [".control", "set num_threads=1", "optran 1 1 1 10p 2n 0", f"tran 1p {tstop:.6e} 0 {STEP}"]
    if any("tank" in m for m in measures):
        lines.append("let tank = v(outp) - v(outn)")
    lines += measures
    lines += [f'echo "result {name} $&{name}"' for name in results]
    return lines + ["quit", ".endc"]


def osc_deck(head, cells, vco_supplies, div_supplies, ratio, band, code, vdd, search=False):
    sources = {"bias": "s_bias", "lf": "s_lf", "ddiv": "s_ddiv"}
    names = {"vdda_core": "core", "vdda_band": "band", "vdda_fine": "fine", "vdda_buf": "buf",
             "vddd_pre": "pre", "vddd_d1": "d1", "vddd_d2": "d2", "vddd_d3": "d3", "vddd_d4": "d4",
             "vddd_mc": "mc", "vddd_rt": "rt"}
    for port in vco_supplies + div_supplies:
        if port not in names:
            raise BlockError(f"cells/vco.spice or cells/divider.spice has a new supply user {port}")
        sources[names[port]] = port
    ports = " ".join(["outp outn ckp ckn ckdiv vctl ibv", *[f"b{k}" for k in range(4)],
                      *[f"t{k}" for k in range(255)], "dith"])
    lines = [f"* block power, oscillator side, divide by {ratio}, band {band}, code {code}",
             ".options method=trap", *head, f".include {cells}",
             *[f"V{name} {node} 0 {{vdd}}" for name, node in sources.items()],
             "Ven en 0 {vdd}", f"Vmod mod 0 {{{'vdd' if ratio == 32 else '0'}}}",
             f"Vr33 r33 0 {{{'0' if ratio == 32 else 'vdd'}}}",
             *[f"Vb{k} b{k} 0 {{{'vdd' if (band >> k) & 1 else '0'}}}" for k in range(4)],
             *[f"Vt{k} t{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(255)],
             "Vdith dith 0 0",
             "",
             "Xbias en vmid ibv ibc s_bias 0 bias",
             ".nodeset v(xbias.vgn)=0.8 v(xbias.vgp)=0.45",
             "Xlf vctl vmid s_lf 0 lf_prop",
             f"Xvco {ports} 0 {' '.join(vco_supplies)} vco",
             f"Xdiv ckdiv mod div divb 0 {' '.join(div_supplies)} divider",
             "Xddiv div divd s_ddiv 0 det_driver",
             KICK,
             "* the link clock, the pfd and detector inputs and the wire after the retiming cell",
             "Cckp ckp 0 50f", "Cckn ckn 0 50f", "Cw_div div 0 2f", "Cdivd divd 0 6f",
             "* the pump's reference diode and its r33 finger on ib_cp",
             "XMn0 ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1",
             "XMn0x n33 ibc 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=1",
             "XMs33 ibc r33 n33 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    half = vdd / 2
    if search:
        tstop = SEARCH_WARM + (SEARCH_PERIODS + 2) / 2.6e9
        measures = [f"meas tran tank_a when tank=0 rise=1 td={SEARCH_WARM:.4e}",
                    f"meas tran tank_b when tank=0 rise={SEARCH_PERIODS + 1} td={SEARCH_WARM:.4e}",
                    f"let f_tank = {SEARCH_PERIODS} / (tank_b - tank_a)"]
        return lines + control(tstop, measures, ["f_tank"])
    tstop = OSC_WARM + (OSC_PERIODS + 1.5) * ratio / 2.9e9
    count = OSC_PERIODS * ratio
    measures = [f"meas tran div_a when v(div)={half:g} rise=1 td={OSC_WARM:.4e}",
                f"meas tran div_b when v(div)={half:g} rise={OSC_PERIODS + 1} td={OSC_WARM:.4e}",
                f"meas tran tank_a when tank=0 rise=1 td=$&div_a",
                f"meas tran tank_b when tank=0 rise={count + 1} td=$&div_a",
                f"let f_tank = {count} / (tank_b - tank_a)",
                f"let ratio = (div_b - div_a) * f_tank / {OSC_PERIODS}"]
    measures += [f"meas tran i_{name} avg i(v{name}) from=$&div_a to=$&div_b" for name in sources]
    return lines + control(tstop, measures, ["f_tank", "ratio"] + [f"i_{name}" for name in sources])


def edges_pwl(first, count):
    points = ["0 0"]
    for k in range(count):
        rise = first + k / F_REF
        fall = rise + 0.5 / F_REF
        points.append(f"{rise - REF_EDGE / 2:.6e} 0 {rise + REF_EDGE / 2:.6e} {{vdd}} "
                      f"{fall - REF_EDGE / 2:.6e} {{vdd}} {fall + REF_EDGE / 2:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def phase_deck(head, cells, ratio, vdd):
    sources = ["refbuf", "dref", "pfd", "cp", "bb", "flop"]
    edges = edges_pwl(0.5 / F_REF, int(PHASE_TO * F_REF) + 1)
    half = vdd / 2
    lines = [f"* block power, phase side in lock, divide by {ratio}, ref and div at 100 MHz, zero skew",
             ".options method=trap", *head, f".include {cells}",
             *[f"V{name} s_{name} 0 {{vdd}}" for name in sources],
             "Vaux aux 0 {vdd}", "Ven en 0 {vdd}", "Ven_pfd pfd_en 0 {vdd}",
             f"Vr33 r33 0 {{{'0' if ratio == 32 else 'vdd'}}}",
             "",
             "* ref from the pad, div from a buffer standing in for the retiming cell's output",
             f"Vrefsrc refsrc 0 {edges}", f"Rref refsrc ref {REF_OHM}",
             f"Vdivsrc divsrc 0 {edges}", f"Rdiv divsrc divin {REF_OHM}",
             "Xrefbuf ref 0 0 s_refbuf s_refbuf refb sky130_fd_sc_hd__buf_1",
             "Xdivbuf divin 0 0 aux aux div sky130_fd_sc_hd__buf_1",
             "Cw_refb refb 0 2f", "Cw_div div 0 2f",
             "Xdref refb refd s_dref 0 det_driver",
             "Xddiv div divd aux 0 det_driver",
             "Xpfd refd divd pfd_en up upb dn dnb s_pfd 0 pfd",
             "Xcp up upb dn dnb ibc r33 vctl s_cp 0 cp",
             "Xbb refd divd early s_bb 0 bbpd",
             "Xearly_ff ref early s_flop 0 0 s_flop s_flop early_q sky130_fd_sc_hd__dfrtp_1",
             "* the bias and filter are counted on the oscillator side",
             "Xlf vctl vmid aux 0 lf_prop",
             "Xbias en vmid ibv ibc aux 0 bias",
             ".nodeset v(xbias.vgn)=0.8 v(xbias.vgp)=0.45",
             "* the core's tail diode on ib_vco",
             "XMd ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2"]
    measures = [f"meas tran ref_at when v(refd)={half:g} rise=1 td={PHASE_FROM:.4e}",
                f"meas tran div_at when v(divd)={half:g} rise=1 td={PHASE_FROM:.4e}",
                "let skew_ps = (div_at - ref_at) * 1e12",
                f"meas tran vctl_v avg v(vctl) from={PHASE_FROM:.4e} to={PHASE_TO:.4e}"]
    measures += [f"meas tran i_{name} avg i(v{name}) from={PHASE_FROM:.4e} to={PHASE_TO:.4e}"
                 for name in sources]
    return lines + control(PHASE_TO + 2e-9, measures, ["skew_ps", "vctl_v"] + [f"i_{name}" for name in sources])


# runs

def results(text, expected, name):
    found = {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            found[words[1]] = float(words[2])
        except ValueError:
            raise BlockError(f"{name}: unparsed line '{line}' (a measure failed?)")
    missing = [key for key in expected if key not in found]
    if missing:
        raise BlockError(f"{name}: no result for {', '.join(missing)}")
    return found


def simulate(lines, name, folder):
    expected = [ln.split()[2] for ln in lines if ln.startswith('echo "result ')]
    text = run_spice(lines, name, {"dir": folder})
    return results(text, expected, name)


def tank_frequency(head, netlist_path, supplies, folder, band, code, vdd, cache):
    if (band, code) not in cache:
        e = {"netlist": netlist_path, "dir": folder}
        reduce_fine_bank(e, code, code - 1, f"cells_{band}_{code}.spice")
        name = f"search_b{band}_c{code}"
        deck = osc_deck(head, e["netlist_run"], *supplies, 32, band, code, vdd, search=True)
        cache[(band, code)] = simulate(deck, name, folder)["f_tank"]
    return cache[(band, code)]


def find_band_code(target, frequency):
    """Band from band 0 and 15 at mid code (1/f^2 is linear in the band's capacitance), then the
    code from that band at codes 64 and 192."""
    low, high = frequency(0, 128), frequency(15, 128)
    slope = (high ** -2 - low ** -2) / 15
    band = min(15, max(0, round((target ** -2 - low ** -2) / slope)))
    for _ in range(3):
        fa, fb = frequency(band, 64), frequency(band, 192)
        if fb <= fa:
            raise BlockError(f"the fine bank is not monotonic in band {band}")
        code = 64 + (target - fa) / ((fb - fa) / 128)
        if 8 <= code <= 247:
            return band, round(code)
        band = min(15, max(0, band + (1 if code > 247 else -1)))
    raise BlockError(f"no band holds {target / 1e9:.2f} GHz inside its fine range")


def main():
    parser = argparse.ArgumentParser(description="supply current of each analog block in lock")
    parser.add_argument("corner", nargs="?", default="tt")
    corner_name = parser.parse_args().corner
    start = time.monotonic()
    try:
        pdk = check_setup()
        corner = corner_settings(corner_name)
        folder = os.path.join(OUT, corner_name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        # ngspice reads .spiceinit from its working folder, as under signoff
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        head = header(pdk, corner)
        netlist_path, *supplies = netlist(pdk, folder)
        vdd = corner["vdd"]

        cache, current, settings = {}, {}, {}
        for ratio in RATIOS:
            band, code = find_band_code(
                ratio * F_REF,
                lambda b, c: tank_frequency(head, netlist_path, supplies, folder, b, c, vdd, cache))
            e = {"netlist": netlist_path, "dir": folder}
            reduce_fine_bank(e, code, code - 1, f"cells_{band}_{code}.spice")
            osc = simulate(osc_deck(head, e["netlist_run"], *supplies, ratio, band, code, vdd),
                           f"osc_{ratio}", folder)
            if abs(osc["ratio"] - ratio) > 0.05:
                raise BlockError(f"osc_{ratio}: the divider divides by {osc['ratio']:.3f}")
            if abs(osc["f_tank"] / (ratio * F_REF) - 1) > F_TOLERANCE:
                raise BlockError(f"osc_{ratio}: the oscillator runs at {osc['f_tank'] / 1e9:.4f} GHz "
                                 f"at band {band}, code {code}")
            phase = simulate(phase_deck(head, netlist_path, ratio, vdd), f"phase_{ratio}", folder)
            if abs(phase["skew_ps"]) > 1:
                raise BlockError(f"phase_{ratio}: ref and div reach the detector {phase['skew_ps']:.2f} ps apart")
            current[ratio] = {("osc", key[2:]): -value for key, value in osc.items() if key.startswith("i_")}
            current[ratio].update({("phase", key[2:]): -value for key, value in phase.items()
                                   if key.startswith("i_")})
            if set(current[ratio]) != {row[:2] for row in ROWS}:
                raise BlockError("the decks' supplies and the table's rows differ")
            settings[ratio] = (band, code, osc["f_tank"], phase["vctl_v"])
    except (BlockError, RunError, OSError) as error:
        sys.exit(f"block power: {error}")

    print(f"block power at {corner_name}: {corner['process']}, {vdd:g} V, {corner['temp']:g} C, "
          f"res {corner['res']}, cap {corner['cap']}")
    for ratio, (band, code, f_tank, vctl) in settings.items():
        print(f"divide by {ratio}: band {band}, code {code}, oscillator {f_tank / 1e9:.4f} GHz, "
              f"vctl {vctl:.4f} V in the phase deck")
    print()
    print("| block | supply | divide by 32 (uA) | divide by 33 (uA) |")
    print("|---|---|---|---|")
    for deck, source, block, supply in ROWS:
        values = " | ".join(f"{round(current[r][(deck, source)] * 1e6, 2) + 0.0:.2f}" for r in RATIOS)
        print(f"| {block} | {supply} | {values} |")
    totals = {r: sum(current[r].values()) * vdd * 1e3 for r in RATIOS}
    print(f"| sum (mW) | | {totals[32]:.3f} | {totals[33]:.3f} |")
    print(f"| loop bench (mW) | | {LOOP_MW[(corner_name, 32)]:.2f} | {LOOP_MW[(corner_name, 33)]:.2f} |")
    for ratio in RATIOS:
        print(f"power_{ratio}_mw = {totals[ratio]:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall {time.monotonic() - start:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s "
          f"(every simulator and Magic run)")


if __name__ == "__main__":
    main()
