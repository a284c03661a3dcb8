# ==============================================================================
# stage_loads.py         Node loads of the drawn line stages
# ==============================================================================

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

STAGES = 8
INNER = ("sn", "sp", "cap0", "cap1")
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(f|p|a)?f?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}


class LoadError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------
def farads(text):
    match = VALUE.match(text)
    if not match:
        raise LoadError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def capacitors(netlist):
    """(node, node, farads) of every capacitor line of a flat extracted subcircuit.

    Every other line must be a comment, the subcircuit's own lines or a
    device, so that a line this reader does not know stops it.
    """
    caps, subckts = [], 0
    for number, raw in enumerate(netlist.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            subckts += 1
        elif word == ".ends" or word[0] == "x":
            continue
        elif word[0] == "c":
            fields = line.split()
            if len(fields) != 4 or fields[1] == fields[2]:
                raise LoadError(f"line {number}: not a two-node capacitor: {line!r}")
            caps.append((fields[1], fields[2], farads(fields[3])))
        else:
            raise LoadError(f"line {number}: unexpected line {line!r}")
    if subckts != 1:
        raise LoadError(f"expected one subcircuit, found {subckts}")
    if not caps:
        raise LoadError("no capacitor in the netlist")
    return caps


def node_loads(caps, opposite=()):
    """Total capacitance on each node, every other node taken as ground.

    A capacitor between a pair in opposite, nodes that swing the other way
    at the same time, is counted twice on both sides.
    """
    pairs = {frozenset(pair) for pair in opposite}
    loads = defaultdict(float)
    for a, b, c in caps:
        weight = 2.0 if frozenset((a, b)) in pairs else 1.0
        loads[a] += weight * c
        loads[b] += weight * c
    return dict(loads)


# ------------------------------------------------------------------------------
# Row of eight stages
# ------------------------------------------------------------------------------
def line_nodes():
    return ["in"] + [f"n{k}" for k in range(1, STAGES)] + ["out"]


def row_loads(caps):
    """Loads of the row's nodes: the line nodes inside it, each stage's inner nodes, bias nets.

    The line nodes n1 to n7 sit between two stages as they will in the line.
    in and out are the row's ends and are reported apart.
    """
    nodes = line_nodes()
    loads = node_loads(caps, opposite=list(zip(nodes, nodes[1:])))
    missing = [n for n in nodes if n not in loads]
    if missing:
        raise LoadError(f"line nodes missing from the extraction: {' '.join(missing)}")
    out = {"line": np.array([loads[n] for n in nodes[1:-1]])}
    for name in INNER:
        values = [loads.get(f"x{k}_{name}") for k in range(1, STAGES + 1)]
        if None in values:
            raise LoadError(f"inner node {name} missing in some stage")
        out[name] = np.array(values)
    for name in ("pbias", "nbias", "band0", "band1", "in", "out"):
        if name not in loads:
            raise LoadError(f"net {name} missing from the extraction")
        out[name] = loads[name]
    return out


# ------------------------------------------------------------------------------
# Schematic with the extracted loads
# ------------------------------------------------------------------------------
def replace_value(text, name, farad):
    text, count = re.subn(rf"^({name}\s+\S+\s+\S+\s+)\S+", rf"\g<1>{farad * 1e15:.3f}f",
                          text, flags=re.M)
    if count != 1:
        raise LoadError(f"{count} lines named {name}, not one")
    return text


def loaded_schematic(text, loads):
    """The line's schematic with each estimate replaced by the extracted load.

    The stage output keeps its name cwire_out. The stage's inner nodes, which
    carry no estimate, get one capacitor each, and the bias estimates take the
    eight stages' share.
    """
    text = replace_value(text, "cwire_out", float(np.mean(loads["line"])))
    inner = "".join(f"cwire_{name:<5} {name:<5} vss   {np.mean(loads[name]) * 1e15:.3f}f"
                    f"{'':<32}; extracted, drawn stage\n" for name in INNER)
    text, count = re.subn(r"^(\.ends dll_vcdl_stage)", inner + r"\1", text, flags=re.M)
    if count != 1:
        raise LoadError("no single end of dll_vcdl_stage")
    text = replace_value(text, "cwire_pbias", loads["pbias"])
    return replace_value(text, "cwire_nbias", loads["nbias"])


def swapped_schematic(text, extracted):
    """The line's schematic with the extracted stage in place of the drawn one."""
    pattern = r"^\.subckt\s+dll_vcdl_stage\s.*?^\.ends\b[^\n]*\n"
    found = re.findall(pattern, extracted, re.M | re.S | re.I)
    if len(found) != 1:
        raise LoadError("the extraction holds no single dll_vcdl_stage")
    capacitors(found[0])
    text, count = re.subn(pattern, lambda _: found[0], text, flags=re.M | re.S | re.I)
    if count != 1:
        raise LoadError("the schematic holds no single dll_vcdl_stage")
    return text


def estimates(text):
    """Wire estimates of the line's schematic, by name and node."""
    found = re.findall(r"^(cwire_\w+)\s+(\S+)\s+\S+\s+(\S+)", text, re.M)
    if not found:
        raise LoadError("the schematic carries no wire estimate")
    return [(name, node, farads(value)) for name, node, value in found]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="node loads of the drawn stages")
    parser.add_argument("--row", default=os.environ.get("SIGNOFF_NETLIST",
                                                        "build/extracted/dll_vcdl_row.spice"))
    parser.add_argument("--schematic", default="spice/dll_vcdl.spice")
    parser.add_argument("--write", help="schematic copy to write with the extracted loads")
    parser.add_argument("--swap", help="extracted stage to put in the copy in place of the loads")
    args = parser.parse_args(argv)

    loads = row_loads(capacitors(Path(args.row).read_text()))
    schematic = Path(args.schematic).read_text()
    for name, node, value in estimates(schematic):
        print(f"estimate_{node}_ff = {value * 1e15:.3f}")
    line = loads["line"]
    print(f"line_node_ff = {line.mean() * 1e15:.3f}")
    print(f"line_node_max_ff = {line.max() * 1e15:.3f}")
    for name in INNER:
        print(f"{name}_ff = {loads[name].mean() * 1e15:.3f}")
    for name in ("pbias", "nbias", "band0", "band1"):
        print(f"{name}_ff = {loads[name] * 1e15:.3f}")
    if args.write and args.swap:
        Path(args.write).write_text(swapped_schematic(schematic, Path(args.swap).read_text()))
    elif args.write:
        Path(args.write).write_text(loaded_schematic(schematic, loads))
        print(f"wrote {args.write}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoadError, OSError) as err:
        print(f"stage loads failed: {err}", file=sys.stderr)
        sys.exit(1)
