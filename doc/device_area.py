#!/usr/bin/env python3
"""Drawn device area of each block, read from the SPICE netlists in spice/.

MOS gate area is w*l, MOS diffusion as+ad, MIM and rppd area w*l. Ideal capacitors are estimated wire
loads and are not counted. Usage: python3 doc/device_area.py [SPICE_DIR]
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KINDS = ("gate", "diffusion", "mim", "poly")
BLOCKS = ("bias", "gm_cell", "cs_stage", "cs_stage_octal", "sw_driver", "nif_top")
NOT_COUNTED = ("rotator",)
SCALE = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}

# instance names in gm_core, by purpose
GM_PARTS = {
    "gate bias network (MOS resistors, replicas, their currents)": re.compile(r"^x(r[np][np]|rep[np]|srcnh?|snkph?)$"),
    "gate load caps": re.compile(r"^xcg[np][np]$"),
    "gate bypass switches": re.compile(r"^x(sn[pn]|sp[pn]|tn[pn])$"),
    "gate bias boost": re.compile(r"^xb(inv[pn]|t[np][np]|to[np]|n[pn]|p[pn])$"),
    "cross-coupled pair with its coupling and bias": re.compile(r"^x(x[pn]|cx[pn]|rx[pn])$"),
}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                subcircuits[current].append(words)
    if not subcircuits:
        raise NetlistError(f"no subcircuit in {folder}/*.spice")
    return subcircuits


def instance(words):
    """Name, cell and parameters of an x line."""
    params = {}
    cell = None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        else:
            cell = word.lower()
    return words[0].lower(), cell, params


def device_area(cell, params, name):
    """Areas in um2 of one kit device, or None when the cell is not a kit device."""
    def get(key):
        if key not in params:
            raise NetlistError(f"{name}: {cell} has no {key}")
        return params[key]

    count = params.get("m", 1.0)
    area = dict.fromkeys(KINDS, 0.0)
    if cell in MOS:
        area["gate"] = get("w") * get("l") * 1e12 * count
        area["diffusion"] = (get("as") + get("ad")) * 1e12 * count
    elif cell == "cap_cmim":
        area["mim"] = get("w") * get("l") * 1e12 * count
    elif cell == "rppd":
        area["poly"] = get("w") * get("l") * 1e12 * count
    else:
        return None
    return area


def add(total, part, times=1.0):
    for kind in KINDS:
        total[kind] += part[kind] * times


def block_area(subcircuits, cell, select=None, stack=()):
    if cell in stack:
        raise NetlistError(f"recursive subcircuit {cell}")
    total = dict.fromkeys(KINDS, 0.0)
    for words in subcircuits[cell]:
        name, child, params = instance(words)
        if select is not None and not select(name):
            continue
        area = device_area(child, params, f"{cell}.{name}")
        if area is not None:
            add(total, area)
        elif child in subcircuits:
            add(total, block_area(subcircuits, child, None, stack + (cell,)), params.get("m", 1.0))
        elif child not in NOT_COUNTED:
            raise NetlistError(f"{cell}.{name}: unknown cell {child}")
    return total


def row(label, area, extra=""):
    cells = [f"{area[kind]:,.0f}" for kind in KINDS] + [f"{sum(area.values()):,.0f}"]
    return f"| {label} | " + " | ".join(cells) + f" |{extra}"


def main(argv):
    folder = argv[1] if len(argv) > 1 else str(Path(__file__).resolve().parent.parent / "spice")
    try:
        subcircuits = read_subcircuits(folder)
        missing = [block for block in BLOCKS if block not in subcircuits]
        if missing:
            raise NetlistError(f"no subcircuit {', '.join(missing)} in {folder}")
        areas = {block: block_area(subcircuits, block) for block in BLOCKS}
        own_top = block_area(subcircuits, "nif_top", select=lambda name: not name.startswith(("xbias", "xgm", "xstage", "xdriver", "xrotator")))
        core = {label: block_area(subcircuits, "gm_core", select=pattern.match) for label, pattern in GM_PARTS.items()}
    except (NetlistError, OSError) as error:
        print(f"device_area: error: {error}", file=sys.stderr)
        return 1

    header = "| {} | MOS gate | MOS diffusion | MIM | rppd | Total |\n|---|---:|---:|---:|---:|---:|"
    print("Drawn device area in um2, from spice/ (the rotator's standard cells are not counted).\n")
    print(header.format("Block, one instance"))
    for block in BLOCKS[:-1]:
        print(row(block, areas[block]))
    print(row("nif_top, own devices", own_top))
    print(row("whole IP (nif_top)", areas["nif_top"]))

    gm_total = sum(areas["gm_cell"].values())
    print()
    print("| Part of gm_cell | MOS gate | MOS diffusion | MIM | rppd | Total | Share of gm_cell | Four cells |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|")
    for label, area in core.items():
        total = sum(area.values())
        print(row(label, area, f" {100 * total / gm_total:.1f}% | {4 * total:,.0f} |"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
