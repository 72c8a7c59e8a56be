#!/usr/bin/env python3
import functools
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
TOP = "korclk_analog"

# footprints of one device as the kit's Magic generators draw it, without guard ring:
# a MOSFET finger is (L + 0.58) x (W + 0.88) um with its own contacts, a MIM unit
# (w + 1.86) x (l + 0.40) um with its bottom-plate contact, and a 0.35 um poly resistor
# l + 4.16 um long with its heads, on a 1.5 um pitch across for the implant and spacing
MOS_EXTRA_L = 0.58
MOS_EXTRA_W = 0.88
MIM_EXTRA_W = 1.86
MIM_EXTRA_L = 0.40
RES_HEADS = 4.16
RES_PITCH = 1.5

# The device factor was calibrated once on the two drawn cells (drawn area over the sum of their
# device footprints). prescaler23 gave 83.471 / 40.03 = 2.09 and div2 27.331 / 15.59 = 1.75.
# The larger is kept, because the undrawn analog blocks need guard rings, dummies and matching
# that the two TSPC cells do without.
DEVICE_FACTOR = 2.1
MIM_FACTOR = 1.2
DRAWN = {"prescaler23": 83.471, "div2": 27.331}

# The coil is an octagonal two-turn spiral in met5 with 2 um spacing. Its width and outer size
# are solved so that the modified Wheeler formula ("Simple Accurate Expressions for Planar Spiral
# Inductances", IEEE Journal of Solid-State Circuits, 1999, the section on that formula) gives the
# model's inductance and the winding's DC resistance equals the model's series resistance. Skin
# effect would call for a wider winding, so the outline is a lower bound. A 25 um keep-out on each
# side stands in for the factor.
COIL_TURNS = 2
COIL_SPACING = 2.0
MET5_OHM_SQ = 0.029
COIL_KEEPOUT = 25.0
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class AreaError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise AreaError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments removed, with line numbers."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            text = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not lines:
                    raise AreaError(f"{path}:{number}: continuation without a line")
                lines[-1][1] += " " + stripped[1:]
                continue
            lines.append([number, stripped])
    return [(number, text) for number, text in lines]


def read_cells(directory=CELLS):
    """Every subcircuit in the directory: name -> (file, [(line number, text)])."""
    cells = {}
    for name in sorted(os.listdir(directory)):
        if not name.endswith(".spice"):
            continue
        path = os.path.join(directory, name)
        current = None
        for number, text in logical_lines(path):
            word = text.split()[0].lower()
            if word == ".subckt":
                if current:
                    raise AreaError(f"{path}:{number}: .subckt inside {current}")
                current = text.split()[1]
                if current in cells:
                    raise AreaError(f"{path}:{number}: {current} is defined twice")
                cells[current] = (path, [])
            elif word == ".ends":
                if not current:
                    raise AreaError(f"{path}:{number}: .ends outside a subcircuit")
                current = None
            elif current:
                cells[current][1].append((number, text))
            else:
                raise AreaError(f"{path}:{number}: line outside a subcircuit: {text}")
        if current:
            raise AreaError(f"{path}: {current} has no .ends")
    return cells


def instance(text):
    """Model name and parameters of an X line."""
    tokens = text.split()
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, raw = token.partition("=")
            params[key.lower()] = value(raw)
        else:
            positional.append(token)
    if len(positional) < 2:
        raise AreaError(f"no model in {text!r}")
    return positional[-1], params


@functools.lru_cache(maxsize=None)
def lef_text(path):
    if not os.path.exists(path):
        raise AreaError(f"no LEF at {path}")
    with open(path) as handle:
        return handle.read()


def lef_sizes(model, lef=None):
    """Width and height (um) of a kit standard cell from the kit's LEF."""
    if lef is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise AreaError("PDK_ROOT is not set: the kit's LEF gives the standard cells' sizes")
        lef = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    text = lef_text(lef)
    macro = re.search(rf"^MACRO {re.escape(model)}\s*$(.*?)^END {re.escape(model)}\s*$", text, re.S | re.M)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1))
    if not size:
        raise AreaError(f"{model} has no size in {lef}")
    return float(size.group(1)), float(size.group(2))


def device_area(model, params, lef_size=lef_sizes):
    """(kind, units, footprint in um2) of one kit device or cell line."""
    units = params.get("m", 1.0)
    if units != int(units) or units < 1:
        raise AreaError(f"{model}: m={units} is not a whole number of units")
    units = int(units)
    if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", model):
        if "w" not in params or "l" not in params:
            raise AreaError(f"{model} without w or l")
        fingers = params.get("nf", 1.0)
        finger = (params["l"] + MOS_EXTRA_L) * (params["w"] / fingers + MOS_EXTRA_W)
        return "mos", units, finger * fingers * units
    if model == "sky130_fd_pr__cap_mim_m3_1":
        if "w" not in params or "l" not in params:
            raise AreaError(f"{model} without w or l")
        return "mim", units, (params["w"] + MIM_EXTRA_W) * (params["l"] + MIM_EXTRA_L) * units
    match = re.fullmatch(r"sky130_fd_pr__res_x?high_po_(\d)p(\d+)", model)
    if match:
        if "l" not in params:
            raise AreaError(f"{model} without l")
        width = params.get("w", float(f"{match.group(1)}.{match.group(2)}"))
        pitch = RES_PITCH + width - 0.35
        return "res", units, pitch * (params["l"] + RES_HEADS) * units
    if model.startswith("sky130_fd_sc_hd__"):
        width, height = lef_size(model)
        return "cell", units, width * height * units
    raise AreaError(f"no footprint for the model {model}")


def wheeler(outer, width, turns=COIL_TURNS, spacing=COIL_SPACING):
    """Inductance (H) of an octagonal spiral, modified Wheeler formula; sizes in um."""
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        return 0.0
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * 4e-7 * math.pi * turns ** 2 * mean * 1e-6 / (1 + WHEELER_K2 * fill)


def winding_resistance(outer, width, turns=COIL_TURNS, spacing=COIL_SPACING):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    length = 8 * math.tan(math.pi / 8) * turns * (outer + inner) / 2
    return MET5_OHM_SQ * length / width


def outer_for(inductance, width):
    low, high = 2 * COIL_TURNS * width + 2 * (COIL_TURNS - 1) * COIL_SPACING, 5000.0
    if wheeler(high, width) < inductance:
        raise AreaError(f"no outline under {high} um gives {inductance:.3g} H")
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler(middle, width) < inductance:
            low = middle
        else:
            high = middle
    return high


def coil_outline(inductance, resistance):
    """Winding width and outer size (um) that give the inductance and the series resistance."""
    narrow, wide = 1.0, 100.0
    if winding_resistance(outer_for(inductance, wide), wide) > resistance:
        raise AreaError(f"no winding up to {wide} um wide is below {resistance} ohm")
    for _ in range(100):
        width = (narrow + wide) / 2
        if winding_resistance(outer_for(inductance, width), width) > resistance:
            narrow = width
        else:
            wide = width
    return wide, outer_for(inductance, wide)


def coil_area(lines):
    """The coil from its model: one inductor and the series resistor on its far end."""
    inductors = [text.split() for _, text in lines if text[0].lower() == "l"]
    if len(inductors) != 1:
        raise AreaError(f"the coil has {len(inductors)} inductors, not one")
    _, _, middle, raw = inductors[0][:4]
    series = [text.split() for _, text in lines if text[0].lower() == "r" and middle in text.split()[1:3]]
    if len(series) != 1:
        raise AreaError(f"the coil has no single series resistor on {middle}")
    inductance, resistance = value(raw), value(series[0][3])
    width, outer = coil_outline(inductance, resistance)
    return {"inductance": inductance, "resistance": resistance, "width": width, "outer": outer,
            "device": outer ** 2, "estimate": (outer + 2 * COIL_KEEPOUT) ** 2}


def leaf_area(name, cells, lef_size=lef_sizes):
    """Devices, footprint sum and estimate of one leaf cell."""
    path, lines = cells[name]
    if name == "coil":
        coil = coil_area(lines)
        return {"devices": 1, "device": coil["device"], "estimate": coil["estimate"], "coil": coil}
    devices, footprint, estimate = 0, 0.0, 0.0
    for number, text in lines:
        letter = text[0].lower()
        if letter == "c" and text.lower().startswith("cw"):
            continue   # wire load estimates
        if letter != "x":
            raise AreaError(f"{path}:{number}: cannot size {text!r}")
        try:
            model, params = instance(text)
            if model in cells:
                raise AreaError(f"{name} is not a leaf: it holds {model}")
            kind, units, area = device_area(model, params, lef_size)
        except AreaError as error:
            raise AreaError(f"{path}:{number}: {error}") from None
        devices += units
        footprint += area
        estimate += area * (MIM_FACTOR if kind == "mim" else DEVICE_FACTOR)
    if devices == 0:
        raise AreaError(f"{path}: {name} has no devices")
    return {"devices": devices, "device": footprint, "estimate": estimate}


def is_leaf(name, cells):
    for _, text in cells[name][1]:
        positional = [token for token in text.split() if "=" not in token]
        if text[0].lower() == "x" and positional[-1] in cells:
            return False
    return True


def blocks(cells, top=TOP, lef_size=lef_sizes):
    """Leaf blocks under top in order of first use, each with its instances, devices, footprint and
    estimate. Kit cells placed in a level above the leaves count as blocks of their own, named by
    the instance."""
    found = {}

    def walk(name):
        path, lines = cells[name]
        for number, text in lines:
            letter = text[0].lower()
            if letter == "c" and (name == top or text.lower().startswith("cw")):
                continue   # wire load estimates, and the link's clock load at the top
            if letter != "x":
                raise AreaError(f"{path}:{number}: cannot size {text!r}")
            try:
                model, params = instance(text)
            except AreaError as error:
                raise AreaError(f"{path}:{number}: {error}") from None
            if model in cells:
                if "m" in params:
                    raise AreaError(f"{path}:{number}: m= on the subcircuit {model}")
                if not is_leaf(model, cells):
                    walk(model)
                else:
                    key = model
                    if key not in found:
                        found[key] = {"cell": model, "instances": 0, **leaf_area(model, cells, lef_size)}
                    found[key]["instances"] += 1
            else:
                key = f"{text.split()[0][1:].lower()} ({model.replace('sky130_fd_sc_hd__', '')})"
                try:
                    kind, units, area = device_area(model, params, lef_size)
                except AreaError as error:
                    raise AreaError(f"{path}:{number}: {error}") from None
                factor = MIM_FACTOR if kind == "mim" else DEVICE_FACTOR
                block = found.setdefault(key, {"cell": model, "instances": 0, "devices": units, "device": area,
                                               "estimate": area * factor})
                block["instances"] += 1

    if top not in cells:
        raise AreaError(f"no subcircuit {top} among the cells")
    walk(top)
    return found


def table(found):
    rows = ["| block | instances | devices | device area (µm²) | estimate (µm²) | drawn (µm²) |",
            "|---|---|---|---|---|---|"]
    totals = {"devices": 0, "device": 0.0, "estimate": 0.0, "drawn": 0.0}
    for name, block in found.items():
        count = block["instances"]
        estimate = block["estimate"] * count
        drawn = DRAWN.get(name)
        totals["devices"] += block["devices"] * count
        totals["device"] += block["device"] * count
        totals["estimate"] += estimate
        totals["drawn"] += drawn * count if drawn else estimate
        rows.append(f"| {name} | {count} | {block['devices'] * count} | {block['device'] * count:.1f} | "
                    f"{estimate:.0f} | {f'{drawn * count:.1f}' if drawn else ''} |")
    rows.append(f"| total | | {totals['devices']} | {totals['device']:.0f} | {totals['estimate']:.0f} | "
                f"{totals['drawn']:.0f} |")
    return rows, totals


def main():
    directory = sys.argv[1] if len(sys.argv) > 1 else CELLS
    try:
        cells = read_cells(directory)
        found = blocks(cells)
    except (AreaError, OSError) as error:
        sys.exit(f"area: {error}")
    rows, totals = table(found)
    print("\n".join(rows))
    print()
    print("The total under drawn takes prescaler23 and div2 as drawn and every other block at its estimate.")
    coil = found["coil"]["coil"]
    print(f"coil: {coil['inductance'] * 1e9:.2f} nH and {coil['resistance']:.2f} ohm give a {COIL_TURNS}-turn "
          f"octagon {coil['outer']:.0f} um across with a {coil['width']:.1f} um winding")
    for name, drawn in DRAWN.items():
        block = found[name]
        print(f"calibration: {name} drawn {drawn:.3f} um2, devices {block['device']:.2f} um2, "
              f"ratio {drawn / block['device']:.2f}, estimate {block['estimate']:.1f} um2")
    print(f"device factor = {DEVICE_FACTOR}, MIM factor = {MIM_FACTOR}, coil keep-out = {COIL_KEEPOUT} um")
    print(f"analog_area_estimate_um2 = {totals['estimate']:.0f}")
    print(f"analog_area_with_drawn_um2 = {totals['drawn']:.0f}")
    print(f"analog_area_without_coil_um2 = {totals['drawn'] - found['coil']['estimate']:.0f}")


if __name__ == "__main__":
    main()
