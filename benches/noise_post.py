#!/usr/bin/env python3
"""Noise contributors of the noise bench, every device and resistor ranked.

Devices of a drawn leaf come out of its extraction under Magic's numbered names. One that its
terminal nets match to a schematic device keeps that device's name; the rest of the leaf are
ranked together under the leaf's instance. The noise bench run on the schematics
(make noise-rank) ranks every device by name.
"""
import math
import os
import re
import sys

Q_E = 1.602177e-19

# Added generators and what they belong to: the detector's shot noise, and the part of Mf's and
# Mpz's shot noise that the kit's model leaves out (benches/wi_shot.ngs).
GENERATORS = {
    "rshot": "detector",
    "rgmf": "xch.xcsa.xcore.xmf",
    "rgpz": "xch.xsh.xpz.xmpz1",
}
TOP_FIGURES = 10
SUM_TOLERANCE = 1e-3


class PostError(Exception):
    pass


def read(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}")


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blanks dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_netlist(text, cells, top):
    """Adds each .subckt's instances to cells and the top level's to top: name -> (nodes, master)."""
    current = top
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], {})
            continue
        if words[0] == ".ends":
            current = top
            continue
        if not words[0].startswith("x"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            continue
        current[words[0]] = (positional[:-1], positional[-1])


def mos_key(nodes, master):
    """Parallel MOS devices share model, gate, bulk and the pair of drain and source."""
    if len(nodes) != 4 or not re.match(r"sky130_fd_pr__[np]fet", master):
        return None
    drain, gate, source, bulk = nodes
    return (master, gate, tuple(sorted((drain, source))), bulk)


def res_key(nodes, master):
    """Parallel kit resistors share their master, their pair of ends and their body."""
    if len(nodes) != 3 or not master.startswith("sky130_fd_pr__res"):
        return None
    return (master, tuple(sorted(nodes[:2])), nodes[2])


def schematic_names(root, cell):
    """The hand-written schematic's device names by their parallel key, where one exists."""
    path = os.path.join(root, "spice", f"{cell}.spice")
    if not os.path.exists(path):
        return {}
    cells, top = {}, {}
    with open(path) as handle:
        parse_netlist(handle.read(), cells, top)
    names = {}
    for name, (nodes, master) in sorted(cells.get(cell, {}).items()):
        key = mos_key(nodes, master)
        if key is not None:
            names.setdefault(key, name)
    return names


def drawn_cells(cells):
    """Cells whose instances all carry Magic's numbered names, i.e. extractions."""
    return {name for name, table in cells.items()
            if table and all(re.fullmatch(r"x\d+", instance) for instance in table)}


def device_groups(parts, cells, top, root):
    """Rms output noise of each device in parts, grouped: parallel MOS units, resistor body and heads."""
    groups = {}
    drawn = drawn_cells(cells)
    resolved = {}
    labels_of_cell = {}

    def cell_of(path):
        if path in resolved:
            return resolved[path]
        names = path.split(".")
        table, cell = top, None
        for name in names:
            if name not in table:
                resolved[path] = None
                return None
            cell = table[name][1]
            table = cells.get(cell, {})
        resolved[path] = cell
        return cell

    def add(key, label, member, value):
        entry = groups.setdefault(key, {"label": label, "members": [], "square": 0.0})
        entry["members"].append(member)
        entry["square"] += value * value

    for name, value in parts:
        mos = re.fullmatch(r"m\.(?:(\S+)\.)?(\w+)\.msky130_fd_pr__\w+", name)
        resistor = re.fullmatch(r"r\.(\S+)\.x\d+\.(rbody|rhead)", name)
        if mos:
            parent, device = mos.group(1) or "", mos.group(2)
            table = cells.get(cell_of(parent), {}) if parent else top
            cell = cell_of(parent) if parent else None
            instance = table.get(device)
            key = mos_key(*instance) if instance else None
            if key is None:
                add(("device", parent, device), f"{parent}.{device}".lstrip("."), device, value)
                continue
            if cell and cell not in labels_of_cell:
                labels_of_cell[cell] = schematic_names(root, cell)
            label = labels_of_cell.get(cell, {}).get(key)
            if label is None and cell in drawn:
                add(("leaf", parent), f"{parent}.leaf", device, value)
                continue
            add(("mos", parent) + key, label and f"{parent}.{label}".lstrip("."), device, value)
        elif resistor:
            path = resistor.group(1)
            parent, _, device = path.rpartition(".")
            table = cells.get(cell_of(parent), {}) if parent else top
            if parent and cell_of(parent) in drawn:
                add(("leaf", parent), f"{parent}.leaf", f"{device}.{resistor.group(2)}", value)
                continue
            instance = table.get(device)
            key = res_key(*instance) if instance else None
            if key is None:
                add(("resistor", path), path, f"{device}.{resistor.group(2)}", value)
            else:
                add(("resistor", parent) + key, None, device, value)
        elif re.fullmatch(r"[a-z]\w*", name):
            add(("element", name), name, name, value)
        else:
            raise PostError(f"unparsed contributor name '{name}'")

    # parallel units with no schematic name take their first member's, in natural order
    for key, group in groups.items():
        if group["label"] is None:
            first = min(group["members"], key=lambda m: [int(t) if t.isdigit() else t
                                                          for t in re.split(r"(\d+)", m)])
            group["label"] = f"{key[1]}.{first}".lstrip(".")
    return groups


def parse_parts(text):
    total = None
    parts = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(r"onoise_total(?:[._](\S+))? = ([-+0-9.eE]+)", line)
        if not match:
            raise PostError(f"unparsed line in noise_parts.txt: '{line}'")
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
            continue
        # a device's own generators carry one more suffix; its total is kept
        if re.search(r"_thermal$|_1overf$", name):
            continue
        if re.fullmatch(r"m\..*\.msky130_fd_pr__\w+\.\w+", name):
            continue
        parts.append((name, value))
    if total is None:
        raise PostError("no onoise_total in noise_parts.txt")
    if not parts:
        raise PostError("no device contributions in noise_parts.txt")
    return total, parts


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    root = os.getcwd()

    # the integrated noise by contributor and the peak of one electron
    total, parts = parse_parts(read(folder, "noise_parts.txt"))
    match = re.search(r"^noise_v_per_e = ([-+0-9.eE]+)\s*$", read(folder, "run.log"), re.M)
    if not match:
        raise PostError("no noise_v_per_e in run.log")
    volts_per_electron = float(match.group(1))
    if volts_per_electron <= 0:
        raise PostError(f"noise_v_per_e is {volts_per_electron}, not a peak")

    # the netlists, to join parallel units and name extracted devices as the schematic does
    cells, top = {}, {}
    parse_netlist(read(folder, "cells.spice"), cells, top)
    parse_netlist(read(folder, "run.sp"), cells, top)
    groups = device_groups(parts, cells, top, root)

    # each added generator joins its device
    for generator, owner in GENERATORS.items():
        source = groups.pop(("element", generator), None)
        if source is None:
            raise PostError(f"no contribution of the generator {generator}")
        if owner == "detector":
            source["label"] = "detector"
            groups[("detector",)] = source
            continue
        targets = [g for g in groups.values() if g["label"] == owner]
        if len(targets) != 1:
            raise PostError(f"generator {generator}: no single device {owner} to add it to")
        targets[0]["square"] += source["square"]
        targets[0]["members"].append(generator)

    # every contributor must be counted: their sum in quadrature is the total
    summed = math.sqrt(sum(g["square"] for g in groups.values()))
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise PostError(f"contributors sum to {summed:.6g} V rms against the total {total:.6g} V")

    # rank in electrons; the full list beside the run, the largest as figures
    ranked = sorted(groups.values(), key=lambda g: (-g["square"], g["label"]))
    with open(os.path.join(folder, "noise_rank.txt"), "w") as handle:
        handle.write("# contributor, e- rms, share of the ENC squared, parts summed\n")
        for group in ranked:
            electrons = math.sqrt(group["square"]) / volts_per_electron
            share = group["square"] / (total * total)
            handle.write(f"{group['label']} {electrons:.4g} {share * 100:.3g}% {len(group['members'])}\n")
    print(f"noise_post: {len(parts)} contributors in {len(groups)} devices, sum within "
          f"{abs(summed / total - 1) * 100:.2g} % of the total", file=sys.stderr)
    for rank, group in enumerate(ranked[:TOP_FIGURES], 1):
        short = re.sub(r"[^a-z0-9]+", "_", group["label"]).strip("_")
        electrons = math.sqrt(group["square"]) / volts_per_electron
        print(f"noise_top{rank}_{short}_e = {electrons:.4g}")

    # the kit's model's own count, without the added part of Mf's and Mpz's shot noise
    added = sum(value * value for name, value in parts if name in ("rgmf", "rgpz"))
    print(f"enc_kit_model_e = {math.sqrt(max(total * total - added, 0)) / volts_per_electron:.5g}")


if __name__ == "__main__":
    try:
        main()
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
