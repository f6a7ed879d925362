#!/usr/bin/env python3
"""Flow bench: slack, route violations, bare clock"""
import json
import re
import sys

RUN = "build/flow"                          # WORK_HOME of `make flow`; this bench runs no flow itself
STEP = "sky130hd/rotaz_seq/base"
FINAL_METRICS = f"{RUN}/logs/{STEP}/6_report.json"     # the final report's metrics, over both corners
ROUTE_METRICS = f"{RUN}/logs/{STEP}/5_2_route.json"    # the detailed router's own count
ROUTED_V = f"{RUN}/results/{STEP}/6_final.v"
CLOCK_PORT = "clk"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"

errors = []


loaded = {}


def metric(path, key):
    if path not in loaded:
        try:
            loaded[path] = json.load(open(path))
        except (OSError, ValueError) as e:
            errors.append(f"{path}: {e}")
            loaded[path] = None
    data = loaded[path]
    if data is None:
        return None
    value = data.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        errors.append(f"{path}: no number under {key} (found {value!r})")
        return None
    return value


def clock_port_loads(path):
    """Every (cell type, instance, pin) on the port clock's net in the flow's routed Verilog."""
    try:
        text = open(path).read()
    except OSError as e:
        errors.append(f"{path}: {e}")
        return None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = re.search(r"\bmodule\s+rotaz_seq\b(.*?)\bendmodule\b", text, re.S)
    if not body or not re.search(rf"\binput\s+{CLOCK_PORT}\s*;", body.group(1)):
        errors.append(f"{path}: no module rotaz_seq with input {CLOCK_PORT}")
        return None
    loads = []
    for stmt in body.group(1).split(";"):
        stmt = stmt.strip()
        if stmt.startswith("assign"):
            if re.search(rf"(?<![\w\\$]){CLOCK_PORT}(?![\w$\[])", stmt):
                errors.append(f"{path}: the clock net is renamed by '{stmt}'")
            continue
        cell = re.match(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", stmt, re.S)
        if not cell:
            continue
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", cell.group(3)):
            if net.strip().lstrip("\\") == CLOCK_PORT:
                loads.append((cell.group(1), cell.group(2), pin))
    return loads


setup = metric(FINAL_METRICS, "finish__timing__setup__ws")
hold = metric(FINAL_METRICS, "finish__timing__hold__ws")
route = metric(ROUTE_METRICS, "detailedroute__route__drc_errors")
loads = clock_port_loads(ROUTED_V)

if setup is not None:
    print(f"setup_slack_ns = {setup:.4f}")
if hold is not None:
    print(f"hold_slack_ns = {hold:.4f}")
if route is not None:
    print(f"route_violations = {route}")
if loads is not None:
    gates = [ld for ld in loads if ld[0] == CLOCK_GATE and ld[2] == "CLK"]
    others = [ld for ld in loads if ld not in gates[:1]]     # one clock gate is the net's whole load
    print(f"clk_port_cells = {len(others)}")
    if not gates:
        # A cell put between the port and the gate takes the gate off the net; it is counted above and fails the
        # row. With nothing on the net at all, the bench cannot judge it.
        message = f"the clock gate {CLOCK_GATE} is not on net {CLOCK_PORT}"
        if others:
            print(f"flow_bench: {message}", file=sys.stderr)
        else:
            errors.append(message)
    # A cell on the ungated clock net is judged by the row flow_clock_bare (clk_port_cells at most 0), so that
    # it shows as a failed figure; the bench names each such cell, and still fails on any unread input.
    for typ, inst, pin in others:
        print(f"flow_bench: {inst} ({typ}) pin {pin} sits on the ungated clock net {CLOCK_PORT}", file=sys.stderr)

for e in errors:
    print("flow_bench:", e, file=sys.stderr)
sys.exit(1 if errors else 0)
