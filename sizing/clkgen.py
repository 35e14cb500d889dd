#!/usr/bin/env python3
"""Sizes of the two-phase clock generator, and the clkgen netlist typed out from them.

Every device in this cell switches rail to rail, so the gm/ID method does not apply.
Widths follow from the load that a stage drives and the edge that it must make, and the
long channels of the delay lines from the non-overlap gap.

    python3 sizing/clkgen.py            sizes, reasons and estimated loads
    python3 sizing/clkgen.py --write    also writes cells/clkgen.spice
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "clkgen.spice"

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
BULK = {"n": "vss", "p": "vdd"}
PORTS = "vdd vss clk ph1 ph1b ph2 ph2b po1 po1b po2 po2b"

# diffusion length beside a single contacted gate, um
DIFFUSION = 0.29

# gate oxide of the 1.8 V devices, used only for the load estimate
COX_FF_PER_UM2 = 8.4

# loads outside the cell, fF
PORT_LOADS = {"ph1": 50, "ph1b": 50, "ph2": 50, "ph2b": 50,
              "po1": 80, "po1b": 80, "po2": 80, "po2b": 80}

# gate sizes in um, with the reason for each
SIZES = {
    "input": {"wn": 0.42, "wp": 0.75, "l": 0.15,
              "reason": "clk receiver, narrow pmos centres duty error over temperature"},
    "split": {"wn": 0.42, "wp": 1.0, "l": 0.15,
              "reason": "true clock, one latch input"},
    "nor": {"wn": 0.5, "wp": 1.5, "l": 0.15,
            "reason": "latch half, delay line and predriver"},
    "delay_short": {"wn": 0.42, "wp": 0.84, "l": 0.15,
                    "reason": "delay line, restores the edge"},
    "delay_long": {"wn": 0.42, "wp": 0.42, "l": 2.6,
                   "reason": "delay line, nmos L sets the gap"},
    "predrive": {"wn": 1.0, "wp": 2.2, "l": 0.15,
                 "reason": "predriver, two drivers and a complement stage"},
    "complement": {"wn": 0.8, "wp": 1.8, "l": 0.15,
                   "reason": "complement predriver, two drivers"},
    "phase_driver": {"wn": 1.3, "wp": 3.0, "l": 0.15,
                     "reason": "driver, 50 fF in 0.5 ns"},
    "output_driver": {"wn": 2.0, "wp": 4.5, "l": 0.15,
                      "reason": "driver, 80 fF in 0.5 ns"},
}

# The gap is set by the falling edges of the long stages, so the line starts with a short
# stage. In schematic runs of the clkgen block deck the gap spread 1.39 times from
# fast_hot to slow_cold with nmos pull-downs in the long stages, and 1.75 times with
# pmos pull-ups.
CHAIN = ["delay_short", "delay_long", "delay_short", "delay_long"]

# estimated wire loads, fF
WIRES = {"local": 1.0, "predrive": 3.0}


class Cell:
    def __init__(self, sizes, wires):
        self.sizes = sizes
        self.wires = wires
        self.items = []

    @property
    def devices(self):
        return [item for kind, item in self.items if kind == "device"]

    @property
    def capacitors(self):
        return [item for kind, item in self.items if kind == "wire"]

    def section(self, title):
        self.items.append(("section", title))

    def fet(self, name, kind, drain, gate, source, group, width):
        size = self.sizes[group]
        self.items.append(("device", {
            "name": name, "kind": kind, "drain": drain, "gate": gate, "source": source,
            "w": width, "l": size["l"], "group": group, "reason": size["reason"],
        }))

    def inverter(self, name, a, y, group):
        size = self.sizes[group]
        self.fet(name + "n", "n", y, a, "vss", group, size["wn"])
        self.fet(name + "p", "p", y, a, "vdd", group, size["wp"])

    def nor(self, name, early, late, y, group):
        # the late input takes the pmos next to the output, so the stack node is already
        # charged when it releases the output
        size = self.sizes[group]
        stack = name + "_stack"
        self.fet(name + "na", "n", y, early, "vss", group, size["wn"])
        self.fet(name + "nb", "n", y, late, "vss", group, size["wn"])
        self.fet(name + "pa", "p", stack, early, "vdd", group, size["wp"])
        self.fet(name + "pb", "p", y, late, stack, group, size["wp"])

    def wire(self, net, kind):
        self.items.append(("wire", (net, self.wires[kind], kind)))


def build(sizes=SIZES, wires=WIRES, chain=CHAIN):
    if len(chain) % 2:
        raise ValueError("the delay line must not invert")
    cell = Cell(sizes, wires)

    cell.section("clock receiver")
    cell.inverter("xin", "clk", "clkb", "input")
    cell.inverter("xsplit", "clkb", "clkt", "split")

    for phase, clock, other in (("1", "clkt", "2"), ("2", "clkb", "1")):
        latch = "n" + phase
        cell.section(f"latch half {phase} and its delay line")
        cell.nor("xnor" + phase, clock, "d" + other, latch, "nor")
        net = latch
        for stage, group in enumerate(chain, start=1):
            output = "d" + phase if stage == len(chain) else f"d{phase}_{stage}"
            cell.inverter(f"xd{phase}_{stage}", net, output, group)
            net = output

        cell.section(f"predrivers {phase}")
        cell.inverter("xpre" + phase, latch, "m" + phase, "predrive")
        cell.inverter("xcomp" + phase, "m" + phase, "mt" + phase, "complement")

    # po2b and po2 switch with ph1, po1b and po1 with ph2, so the output chopper overlaps
    # for exactly the input chopper's gap and both centre on the same instant
    cell.section("drivers")
    cell.inverter("xdph1", "m1", "ph1", "phase_driver")
    cell.inverter("xdph1b", "mt1", "ph1b", "phase_driver")
    cell.inverter("xdpo2b", "m1", "po2b", "output_driver")
    cell.inverter("xdpo2", "mt1", "po2", "output_driver")
    cell.inverter("xdph2", "m2", "ph2", "phase_driver")
    cell.inverter("xdph2b", "mt2", "ph2b", "phase_driver")
    cell.inverter("xdpo1b", "m2", "po1b", "output_driver")
    cell.inverter("xdpo1", "mt2", "po1", "output_driver")

    cell.section("wire estimates")
    nets = ["clkb", "clkt", "n1", "n2", "d1", "d2"]
    nets += [f"d{phase}_{stage}" for phase in "12" for stage in range(1, len(chain))]
    for net in nets:
        cell.wire(net, "local")
    for net in ("m1", "mt1", "m2", "mt2"):
        cell.wire(net, "predrive")
    return cell


def junction(width):
    area = round(DIFFUSION * width, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    return area, perimeter


def net_loads(cell):
    """Gate, drain and wire capacitance on every driven net, fF (an estimate)."""
    loads = {}
    for device in cell.devices:
        gate = device["w"] * device["l"] * COX_FF_PER_UM2
        loads[device["gate"]] = loads.get(device["gate"], 0.0) + gate
    for device in cell.devices:
        # about 1 fF/um of drain junction and overlap
        loads[device["drain"]] = loads.get(device["drain"], 0.0) + device["w"]
    for net, value, _ in cell.capacitors:
        loads[net] = loads.get(net, 0.0) + value
    for net, value in PORT_LOADS.items():
        loads[net] = loads.get(net, 0.0) + value
    return loads


def netlist(cell):
    lines = [
        "* generated by sizing/clkgen.py from its size table, edit the script and rerun it",
        f".subckt clkgen {PORTS}",
    ]
    for kind, item in cell.items:
        if kind == "section":
            lines += ["", f"* {item}"]
        elif kind == "device":
            area, perimeter = junction(item["w"])
            lines.append(
                f"{item['name']} {item['drain']} {item['gate']} {item['source']} "
                f"{BULK[item['kind']]} {MODELS[item['kind']]} w={item['w']:g} l={item['l']:g} "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {item['reason']}")
        else:
            net, value, wire = item
            lines.append(f"cw_{net} {net} vss {value:g}f $ {wire} wire")
    lines.append(".ends clkgen")
    return "\n".join(lines) + "\n"


def table(cell):
    loads = net_loads(cell)
    rows = [f"{'device':10} {'type':5} {'W um':>6} {'L um':>6} {'drives fF':>10}  reason"]
    for device in cell.devices:
        rows.append(f"{device['name']:10} {device['kind'] + 'fet':5} {device['w']:6g} {device['l']:6g} "
                    f"{loads[device['drain']]:10.1f}  {device['reason']}")
    rows.append("")
    rows.append(f"{'wire':10} {'C fF':>6}")
    for net, value, kind in cell.capacitors:
        rows.append(f"{net:10} {value:6g}  {kind} wire")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help="write the netlist")
    parser.add_argument("--output", default=str(NETLIST))
    args = parser.parse_args(argv)
    cell = build()
    print("switching devices, sized for load and edge rate (gm/ID does not apply)")
    print(table(cell))
    if args.write:
        Path(args.output).write_text(netlist(cell))
        print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
