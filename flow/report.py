import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

CORNERS = ("slow", "fast")
INPUTS = ("band", "ft")
OUTPUTS = ("msw_on", "bk_on", "lft_on", "hft_on")
CELL_PREFIX = "sky130_fd_sc_hd__"

# outputs that each input must reach. ft has no part in bk_on
PATHS = {"band": OUTPUTS, "ft": ("msw_on", "lft_on", "hft_on")}
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y"}
PHYSICAL_CELLS = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)")


class ReportError(Exception):
    pass


def route_violations(metrics_text, drc_report_text):
    """Detailed-route violations, from the route metrics and the DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool):
        raise ReportError("route metrics lack detailedroute__route__drc_errors")

    listed = sum(1 for line in drc_report_text.splitlines()
                 if line.strip().startswith("violation type:"))
    if listed != count:
        raise ReportError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def sta_figures(log_text, corner):
    """Least setup and hold slack over the input to output paths in one corner's OpenSTA log."""
    lines = log_text.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError(f"{corner}: the log has no check_setup section") from None
    warnings = [line for line in lines[begin + 1:end] if line.strip()]
    if warnings:
        raise ReportError(f"{corner}: check_setup reports {warnings[0]}")
    errors = [line for line in lines if line.startswith(("Error", "Warning"))]
    if errors:
        raise ReportError(f"{corner}: {errors[0]}")

    figures = {}
    pattern = re.compile(rf"sta {corner} ((?:\w+ \w+ )?\w+) = (.*)")
    for line in lines:
        match = pattern.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{corner}: {name} is printed twice")
        figures[name] = value

    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        slacks = []
        for start in INPUTS:
            for end in OUTPUTS:
                key = f"{start} {end} {name}"
                if key not in figures:
                    raise ReportError(f"{corner}: the log lacks {key}")
                if figures[key] == "none" and end not in PATHS[start]:
                    continue
                try:
                    slacks.append(float(figures[key]))
                except ValueError:
                    raise ReportError(f"{corner}: {key} is {figures[key]!r}, "
                                      f"no path from {start} to {end}") from None
        result[name] = min(slacks)
    for name in ("slew_violations", "capacitance_violations"):
        if not re.fullmatch(r"\d+", figures.get(name, "")):
            raise ReportError(f"{corner}: the log lacks {name}")
        result[name] = int(figures[name])
    return result


def cone(cells, net, used, depth=0):
    """Logic that drives net, as nested cell types with their input pins, back to the ports. The
    names of the cells on the way are added to used."""
    if net in INPUTS:
        return net
    if depth > len(cells):
        raise ReportError(f"net {net} lies on a loop")
    drivers = [cell for cell in cells if cell["output"] == net]
    if len(drivers) != 1:
        raise ReportError(f"net {net} has {len(drivers)} drivers, not one")
    cell = drivers[0]
    used.add(cell["name"])
    pins = ", ".join(f"{pin}={cone(cells, source, used, depth + 1)}"
                     for pin, source in sorted(cell["inputs"].items()))
    return f"{cell['type'].removeprefix(CELL_PREFIX)}({pins})"


def cones(cells):
    """Driving logic of every output. Every cell must lie in one of them."""
    used = set()
    found = {output: cone(cells, output, used) for output in OUTPUTS}
    stray = [cell["name"] for cell in cells if cell["name"] not in used]
    if stray:
        raise ReportError(f"cells that drive no output: {' '.join(stray)}")
    return found


def netlist_cells(verilog_text):
    """Logic cells of the flow's final Verilog netlist, with their pins."""
    cells = []
    body = re.sub(r"//.*", "", verilog_text)
    for statement in body.split(";"):
        match = re.match(r"\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)\s*$", statement, re.S)
        if not match:
            if "sky130_fd_sc_hd__" in statement:
                raise ReportError(f"unread instance: {' '.join(statement.split())}")
            continue
        cell_type, name, connections = match.groups()
        if PHYSICAL_CELLS.match(cell_type):
            continue
        pin_pattern = r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)"
        if re.sub(pin_pattern, "", connections).strip(", \n\t"):
            raise ReportError(f"unread connections of {name}: {' '.join(connections.split())}")
        pins = dict(re.findall(pin_pattern, connections))
        cells.append(pin_roles(cell_type, name, pins))
    if not cells:
        raise ReportError("the netlist holds no logic cell")
    return cells


def kit_ports(spice_text):
    """Port names of every sky130_fd_sc_hd cell in the kit's SPICE library."""
    text = re.sub(r"\n\+", " ", spice_text)
    return {match.group(1): match.group(2).split()
            for match in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+([^\n]*)", text, re.M | re.I)}


def spice_cells(spice_text, ports):
    """Kit cells of the ctrl subcircuit, with their pins and a check of their supplies."""
    text = re.sub(r"\n\+", " ", spice_text)
    block = re.search(r"^\.subckt\s+ctrl\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise ReportError("no ctrl subcircuit")
    if block.group(1).split() != [*INPUTS, *OUTPUTS, "vdd", "vss"]:
        raise ReportError(f"ctrl ports are {block.group(1).strip()}")

    cells = []
    for line in block.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise ReportError(f"ctrl holds a device that is no kit cell: {line}")
        cell_type = words[-1]
        if cell_type not in ports:
            raise ReportError(f"{cell_type} is no sky130_fd_sc_hd cell")
        nodes = [word for word in words[1:-1] if "=" not in word]
        if len(nodes) != len(ports[cell_type]):
            raise ReportError(f"{words[0]} has {len(nodes)} nodes, {cell_type} has {len(ports[cell_type])} ports")
        pins = dict(zip(ports[cell_type], nodes))
        for pin, net in SUPPLY_PINS.items():
            if pins.get(pin) != net:
                raise ReportError(f"{words[0]} has {pin} on {pins.get(pin)}, not {net}")
        cells.append(pin_roles(cell_type, words[0], pins))
    if not cells:
        raise ReportError("ctrl holds no cell")
    return cells


def pin_roles(cell_type, name, pins):
    outputs = [net for pin, net in pins.items() if pin in OUTPUT_PINS]
    if len(outputs) != 1:
        raise ReportError(f"{name} ({cell_type}) has {len(outputs)} outputs")
    inputs = {pin: net for pin, net in pins.items()
              if pin not in OUTPUT_PINS and pin not in SUPPLY_PINS}
    return {"type": cell_type, "name": name, "inputs": inputs, "output": outputs[0]}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="WORK_HOME of the flow, with the OpenSTA logs sta_CORNER.log")
    parser.add_argument("--ctrl", required=True, help="SPICE netlist of ctrl")
    parser.add_argument("--kit-spice", required=True, help="SPICE library of sky130_fd_sc_hd")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    design = Path("sky130hd", "insband_ctrl", "base")

    try:
        violations = route_violations(read(work / "logs" / design / "5_2_route.json"),
                                      read(work / "reports" / design / "5_route_drc.rpt"))
        timing = {corner: sta_figures(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}

        flow_cells = netlist_cells(read(work / "results" / design / "6_final.v"))
        ctrl_cells = spice_cells(read(arguments.ctrl), kit_ports(read(arguments.kit_spice)))
        flow_cones, ctrl_cones = cones(flow_cells), cones(ctrl_cells)
        for output in OUTPUTS:
            print(f"final netlist, {output} = {flow_cones[output]}")
            print(f"ctrl subcircuit, {output} = {ctrl_cones[output]}")
        differ = [output for output in OUTPUTS if flow_cones[output] != ctrl_cones[output]]
        if differ:
            raise ReportError("ctrl does not hold the cells of the final netlist at "
                              + " ".join(differ))

        # a cell shared by two outputs reads alike in both cones, so the cells are counted too
        counts = [Counter(cell["type"] for cell in cells) for cells in (flow_cells, ctrl_cells)]
        if counts[0] != counts[1]:
            raise ReportError("ctrl holds other cells, or other counts of them, than the final "
                              "netlist")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    for corner in CORNERS:
        print(f"slew_violations_{corner} = {timing[corner]['slew_violations']}")
        print(f"capacitance_violations_{corner} = {timing[corner]['capacitance_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
