#!/usr/bin/env python3
"""Static supply draw of each front-end block, from the operating point that a lane run logs."""

import argparse
import re
import sys
from pathlib import Path

BIT_RATE = 16e9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")


class RunError(ValueError):
    pass


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file() or path.stat().st_size == 0:
        raise RunError(f"{path} is missing or empty")
    return path.read_text()


def joined_lines(text):
    """Netlist lines with + continuations joined and comments dropped, lowercased."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parameters(header):
    found = {}
    for line in joined_lines(header):
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name] = spice_value(value, {})
    return found


def spice_value(text, params):
    """A number with a SPICE suffix, or a product of such numbers and parameters in braces."""
    factors = text.strip("{}").split("*")
    value = 1.0
    for factor in factors:
        factor = factor.strip()
        match = NUMBER.match(factor)
        if match:
            value *= float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)
        elif factor in params:
            value *= params[factor]
        else:
            raise RunError(f"cannot evaluate {text!r}")
    return value


def subcircuits(text):
    """Each subcircuit's ports and body lines."""
    found, name = {}, None
    for line in joined_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            found[name] = {"ports": [field for field in fields[2:] if "=" not in field], "lines": []}
        elif fields[0] == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(fields)
    return found


def node_voltages(log):
    """Node voltages that print all wrote after the operating point."""
    found = {}
    for name, volts in re.findall(r"(?m)^([a-z_][\w.]*) = ([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", log.lower()):
        found[name] = float(volts)
    if "vdd" not in found:
        raise RunError("the operating point printed no vdd")
    return found


def block_currents(folder):
    """Static current drawn from vdd by each analog block instance of the run's rx_front.

    Only resistive paths are counted: resistors with one end on vdd, and resistors fed by an inverter
    output, whose outflow comes from vdd when positive. A StrongARM with its clock low draws no static
    current, so its share, like every clocked block's, stays in the switching remainder.
    """
    deck = read(folder, "lane_start.sp")
    cells = subcircuits(read(folder, "cells.spice"))
    params = parameters(read(folder, "header.spice"))
    volts = node_voltages(read(folder, "lane_start.log"))
    volts["0"] = 0.0
    top = subcircuits(deck)
    if "rx_front" not in top:
        raise RunError("lane_start.sp holds no rx_front")
    front = top["rx_front"]

    # rx_front's ports as the deck connects them
    instance = next((fields for fields in joined_lines(deck) if fields.split()[-1] == "rx_front"
                     and fields.split()[0].startswith("x")), None)
    if instance is None:
        raise RunError("lane_start.sp has no rx_front instance")
    instance = instance.split()
    front_name, outer = instance[0], dict(zip(front["ports"], instance[1:-1]))

    def front_node(node):
        return outer[node] if node in outer else f"{front_name}.{node}"

    currents, reference = {}, 0.0
    for fields in joined_lines(deck):
        fields = fields.split()
        # bench current sources from vdd feed the bias input
        if fields[0].startswith("i") and fields[1] == "vdd":
            reference += spice_value(fields[3], params)

    for fields in front["lines"]:
        if not fields[0].startswith("x"):
            continue
        name, cell = fields[0], fields[-1]
        if cell not in cells:
            raise RunError(f"cells.spice has no {cell}")
        ports = dict(zip(cells[cell]["ports"], fields[1:-1]))

        def voltage(node):
            full = front_node(ports[node]) if node in ports else f"{front_name}.{name}.{node}"
            full = "0" if full == "vss" else full
            if full not in volts:
                raise RunError(f"the operating point printed no {full}")
            return volts[full]

        def supply(node):
            return node in ports and front_node(ports[node]) == "vdd"

        body = cells[cell]["lines"]
        pmos = {(line[1], line[3]) for line in body if line[0].startswith("n") and line[5].startswith("pmos")}
        nmos = {(line[1], line[3]) for line in body if line[0].startswith("n") and line[5].startswith("nmos")}
        vss = [node for node in ports if front_node(ports[node]) in ("0", "vss")]
        supplies = [node for node in ports if supply(node)]
        driven = {drain for drain, source in pmos if source in supplies
                  and any((drain, low) in nmos for low in vss)}

        total, outflow = 0.0, {node: 0.0 for node in driven}
        for line in body:
            if not line[0].startswith("r"):
                continue
            ohms = spice_value(line[3], params)
            ends = line[1:3]
            for here, there in (ends, ends[::-1]):
                if supply(here):
                    total += (voltage(here) - voltage(there)) / ohms
                elif here in driven:
                    outflow[here] += (voltage(here) - voltage(there)) / ohms
        total += sum(max(flow, 0.0) for flow in outflow.values())
        currents[name] = total
    return currents, reference, volts["vdd"]


def lane_energy(folder):
    found = re.findall(r"(?m)^energy_pj_per_bit = ([-+\d.e]+)\s*$", read(folder, "command.log"))
    if not found:
        raise RunError(f"{folder}/command.log printed no energy_pj_per_bit")
    return float(found[-1])


def breakdown(folder):
    """Energy per bit of each static block, the bench's reference current, and the rest of the
    lane's measured total, in pJ/bit."""
    currents, reference, vdd = block_currents(folder)
    share = {name: current * vdd / BIT_RATE * 1e12 for name, current in currents.items()}
    share["iref"] = reference * vdd / BIT_RATE * 1e12
    total = lane_energy(folder)
    rest = total - sum(share.values())
    if rest < 0:
        raise RunError(f"the static blocks draw {sum(share.values()):.4g} pJ/bit, more than the total {total:.4g}")
    share["rest"] = rest
    share["total"] = total
    return share


ROWS = [("xterm", "rx_term (common-mode divider)"), ("xbias", "bias"), ("iref", "reference current into bias"),
        ("xctle", "ctle"), ("xdac", "thr_dac"),
        ("rest", "interpolator, clock buffers, slicers, divider, demultiplexers and logic input loads"),
        ("total", "lane total, as measured")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="lane run folders, one a corner")
    args = parser.parse_args()
    try:
        tables = {Path(folder).name: breakdown(folder) for folder in args.runs}
    except RunError as error:
        sys.exit(f"energy_breakdown: {error}")
    print("| Block | " + " | ".join(tables) + " |")
    print("|---|" + "---|" * len(tables))
    for key, label in ROWS:
        print(f"| {label} | " + " | ".join(f"{table[key]:.4f}" for table in tables.values()) + " |")


if __name__ == "__main__":
    main()
