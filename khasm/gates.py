"""Gate netlist of khasm_trim as SPICE on the kit's standard cells.

The kit's cells are instantiated by position, so Yosys is given stub modules
whose ports follow the kit's .subckt lines; the Liberty and the kit's own
Verilog stubs list the pins in another order, which still simulates, wrongly.
"""

import argparse
import re
import sys
from pathlib import Path

from khasm.measure import MeasureError
from khasm.spice_session import logical_lines

TOP = "khasm_trim_gates"
TOP_PORTS = (
    ["CLK", "RST_N", "WE", "RANGE"]
    + [f"WDATA{bit}" for bit in range(10, -1, -1)]
    + [f"OFS{bit}" for bit in range(4, -1, -1)]
    + [f"GAIN{bit}" for bit in range(4, -1, -1)]
    + ["RSEL", "VDD", "VSS"]
)
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.MULTILINE)


def subcircuits(text):
    """Map each subcircuit's name to its port list."""
    found = {}
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        ports = [field for field in fields[2:] if "=" not in field]
        if fields[1] in found:
            raise MeasureError(f"{fields[1]} is defined twice")
        found[fields[1]] = ports
    if not found:
        raise MeasureError("no .subckt lines")
    return found


def stubs(cells):
    """Verilog blackboxes with the ports in .subckt order."""
    modules = []
    for name, ports in sorted(cells.items()):
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            continue
        declarations = "".join(f"    inout {port};\n" for port in ports)
        modules.append(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n{declarations}endmodule\n")
    return "\n".join(modules)


def check(netlist_text, kit_cells):
    """Ports of the top subcircuit and supply pins of every cell; returns the number of cells."""
    circuits = subcircuits(netlist_text)
    if list(circuits) != [TOP]:
        raise MeasureError(f"expected the one subcircuit {TOP}, found {', '.join(circuits)}")
    if circuits[TOP] != TOP_PORTS:
        raise MeasureError(f"{TOP} has ports {' '.join(circuits[TOP])}")

    count = 0
    inside = False
    for line in logical_lines(netlist_text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise MeasureError(f"{fields[0]} is not a cell instance")
        cell, nodes = fields[-1], fields[1:-1]
        if not cell.startswith(CELL_PREFIX) or cell not in kit_cells:
            raise MeasureError(f"{fields[0]} is a {cell}, which the kit does not have")
        pins = kit_cells[cell]
        if len(nodes) != len(pins):
            raise MeasureError(f"{fields[0]} has {len(nodes)} nodes for the {len(pins)} pins of {cell}")
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES and node != SUPPLIES[pin]:
                raise MeasureError(f"{fields[0]} has {pin} on {node}, not {SUPPLIES[pin]}")
        count += 1
    if count == 0:
        raise MeasureError(f"{TOP} has no cells")
    return count


def verilog_cells(text):
    """Cell instances in a netlist from write_verilog."""
    return len(INSTANCE.findall(text))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m khasm.gates")
    commands = parser.add_subparsers(dest="command", required=True)
    stub = commands.add_parser("stubs", help="write blackboxes for the kit's cells")
    stub.add_argument("kit_spice")
    stub.add_argument("output")
    verify = commands.add_parser("check", help="check the gate netlist against the kit")
    verify.add_argument("kit_spice")
    verify.add_argument("netlist")
    verify.add_argument("--verilog", help="the netlist it was made from, whose cells must all be there")
    options = parser.parse_args(arguments)

    try:
        kit_cells = subcircuits(Path(options.kit_spice).read_text())
        if options.command == "stubs":
            Path(options.output).write_text(stubs(kit_cells))
        else:
            count = check(Path(options.netlist).read_text(), kit_cells)
            if options.verilog:
                source = verilog_cells(Path(options.verilog).read_text())
                if source != count:
                    raise MeasureError(f"{options.verilog} has {source} cells and {options.netlist} {count}")
            print(f"{options.netlist}: {TOP}, {count} cells, ports {' '.join(TOP_PORTS)}")
    except (OSError, MeasureError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
