"""Extracted wiring of the drawn cells per budgeted node, and their device counts against the schematics."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# BUDGETED NODES
# Each group prints its nodes and a figure for the largest of them, which the row holds.
GROUPS = {
    "rx_sampler": {"sampler_xa_xb": ("xa", "xb"), "sampler_tail": ("tail",), "sampler_oa_ob": ("oa", "ob")},
    "bit_clkbuf": {"clkbuf_clock": ("ap", "am", "cp", "cm")},
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class WiringError(RuntimeError):
    """The netlist cannot give a figure: missing, garbled or without a budgeted node."""


def farads(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"not a capacitance: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """name -> (ports, lines) for every .subckt of a SPICE text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise WiringError(f"unexpected .subckt: {line!r}")
            current = found[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise WiringError(".ends outside a subcircuit")
            current = None
        elif current is None:
            raise WiringError(f"line outside a subcircuit: {line!r}")
        else:
            current[1].append(words)
    if current is not None:
        raise WiringError("subcircuit without .ends")
    return found


def extracted(text):
    """name -> (device count, {node: wiring in F}) for every cell of an extracted netlist."""
    cells = {}
    for name, (_, lines) in subcircuits(text).items():
        devices, wiring = 0, {}
        for words in lines:
            kind = words[0][0].upper()
            if kind == "C":
                if len(words) != 4:
                    raise WiringError(f"{name}: capacitor line not of the form C a b value: {' '.join(words)!r}")
                value = farads(words[3])
                for node in {words[1], words[2]}:
                    wiring[node] = wiring.get(node, 0.0) + value
            elif kind in "XMRDQ" and len(words) >= 3:
                devices += 1
            else:
                raise WiringError(f"{name}: unparsed line {' '.join(words)!r}")
        cells[name] = (devices, wiring)
    return cells


def schematic_devices(text, name):
    """Device instances of subcircuit name, with the file's own subcircuits flattened."""
    subs = subcircuits(text)
    if name not in subs:
        raise WiringError(f"no subcircuit {name} in the schematic")

    def count(cell):
        total = 0
        for words in subs[cell][1]:
            plain = [w for w in words if "=" not in w]
            total += count(plain[-1]) if words[0][0].upper() == "X" and plain[-1] in subs else 1
        return total

    return count(name)


def figures(netlist, schematics):
    """Every printed figure, from the extracted netlist's text and cell -> schematic text."""
    cells = extracted(netlist)
    out = {}
    for cell, groups in GROUPS.items():
        if cell not in cells:
            raise WiringError(f"the netlist holds no cell {cell}")
        devices, wiring = cells[cell]
        for group, nodes in groups.items():
            missing = [node for node in nodes if node not in wiring]
            if missing:
                raise WiringError(f"{cell}: no wiring on {', '.join(missing)}")
            for node in nodes:
                out[f"{cell}_{node}_ff"] = wiring[node] * 1e15
            out[f"{group}_ff"] = max(wiring[node] for node in nodes) * 1e15
        drawn = schematic_devices(schematics[cell], cell)
        out[f"{cell}_devices"] = devices
        out[f"{cell}_schematic_devices"] = drawn
        out[f"{cell}_device_ratio"] = devices / drawn
    return out


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        schematics = {cell: (ROOT / "cells" / f"{cell}.sp").read_text() for cell in GROUPS}
        found = figures(netlist, schematics)
    except (KeyError, OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
