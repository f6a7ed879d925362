#!/usr/bin/env python3
"""Write the synthesised ROTAZ sequencer as a SPICE .subckt of sky130_fd_sc_hd cell instances.

Reads Yosys's JSON (scripts/synth_seq.ys) and the kit's cell SPICE for each cell's pin order, and
writes `.subckt rotaz_seq_syn VDDD VSSD clk rst_n en trim_in_0..4 bias_en ph valid trim_0..4`,
with the cells' VPWR/VPB on VDDD and VGND/VNB on VSSD. spice/rotaz_seq_gates.spice wraps it with
the output buffers. The file's first line says which script wrote it.

It also checks the clock rule of the ROTAZ plan, section 2 (R7): the ungated clock drives only the
clock-gate cell, and every flop is clocked by that cell's output. It exits non-zero on any breach,
on a cell missing from the kit, or on a constant left without a tie cell.

usage: seq_netlist.py SYN.json OUT.spice [--kit-spice PATH]
"""
import argparse
import json
import os
import re
import sys

TOP = "rotaz_seq"
SUBCKT = "rotaz_seq_syn"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
SUPPLY = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
PORT_ORDER = ["clk", "rst_n", "en"] + [f"trim_in[{i}]" for i in range(5)] + \
             ["bias_en", "ph", "valid"] + [f"trim[{i}]" for i in range(5)]


def kit_pin_orders(path):
    """Pin order of every .subckt in the kit's cell SPICE (continuation lines joined)."""
    orders, text = {}, open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt":
            orders[f[1]] = [p for p in f[2:] if "=" not in p]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("out")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap.add_argument("--kit-spice",
                    default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    a = ap.parse_args()

    mod = json.load(open(a.json))["modules"][TOP]
    orders = kit_pin_orders(a.kit_spice)
    errors = []

    # Net names: a port's name, else a public net name, else n<bit>.
    names, used = {}, set()
    ports = mod["ports"]
    if sorted(ports) != sorted(PORT_ORDER):
        sys.exit(f"seq_netlist: ports {sorted(ports)} differ from the expected {PORT_ORDER}")
    for p in PORT_ORDER:
        bits = ports[p]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            sys.exit(f"seq_netlist: port {p} is not one plain net: {bits}")
        if bits[0] in names:
            sys.exit(f"seq_netlist: port {p} shares a net with port {names[bits[0]]}")
        names[bits[0]] = spice_name(p)
        used.add(names[bits[0]])
    for n, v in sorted(mod["netnames"].items(), key=lambda kv: (kv[1]["hide_name"], kv[0])):
        if v["hide_name"]:
            continue
        for i, b in enumerate(v["bits"]):
            if isinstance(b, int) and b not in names:
                nm = spice_name(n) + (f"_{i}" if len(v["bits"]) > 1 else "")
                if nm not in used:
                    names[b] = nm
                    used.add(nm)

    def net(b):
        if not isinstance(b, int):
            errors.append(f"constant '{b}' reached a cell pin: the synthesis script must tie it")
            return "CONST"
        return names.get(b, f"n{b}")

    # Instances, and the clock-rule check.
    lines, loads = [], {}
    clk_bit = ports["clk"]["bits"][0]
    gclk_bits, flops = set(), []
    for k, (cname, c) in enumerate(sorted(mod["cells"].items())):
        typ = c["type"]
        if typ not in orders:
            errors.append(f"cell {typ} is not in the kit's SPICE")
            continue
        conns = {}
        for pin in orders[typ]:
            if pin in SUPPLY:
                conns[pin] = SUPPLY[pin]
            elif pin in c["connections"]:
                bits = c["connections"][pin]
                conns[pin] = net(bits[0])
                if c["port_directions"].get(pin) == "input" and isinstance(bits[0], int):
                    loads.setdefault(bits[0], []).append((typ, pin))
            elif typ.startswith("sky130_fd_sc_hd__conb_") and pin in ("HI", "LO"):
                conns[pin] = f"nc_{k}_{pin.lower()}"     # the tie cell's unused output
            else:
                errors.append(f"{cname} ({typ}) leaves pin {pin} unconnected")
                conns[pin] = "NC"
        if typ == CLOCK_GATE:
            gclk_bits.add(c["connections"]["GCLK"][0])
        if re.match(r"sky130_fd_sc_hd__(df|edf|sdf|dl)", typ) and typ != CLOCK_GATE:
            flops.append((cname, typ, c["connections"].get("CLK", c["connections"].get("GATE", [None]))[0]))
        inst = f"x{k}_{typ.split('__')[1]}"
        lines.append(f"{inst} " + " ".join(conns[p] for p in orders[typ]) + f" {typ}")

    clk_loads = loads.get(clk_bit, [])
    if clk_loads != [(CLOCK_GATE, "CLK")]:
        errors.append(f"the ungated clock drives {clk_loads}, not the clock-gate cell alone")
    for cname, typ, ck in flops:
        if ck not in gclk_bits:
            errors.append(f"flop {cname} ({typ}) is not on the gated clock")
    if not flops:
        errors.append("no flops found")

    if errors:
        for e in errors:
            print("seq_netlist:", e, file=sys.stderr)
        sys.exit(1)

    cells = {}
    for c in mod["cells"].values():
        cells[c["type"]] = cells.get(c["type"], 0) + 1
    with open(a.out, "w") as f:
        f.write(f"* Written by scripts/seq_netlist.py from {a.json} (Yosys, scripts/synth_seq.ys): "
                "generated, do not edit or commit\n")
        f.write(f"* ROTAZ sequencer as sky130_fd_sc_hd cells: {sum(cells.values())} cells, "
                f"{len(flops)} flops, all on the gated clock; the ungated clock reaches only "
                f"{CLOCK_GATE}.\n")
        f.write(".subckt " + SUBCKT + " VDDD VSSD " + " ".join(spice_name(p) for p in PORT_ORDER) + "\n")
        f.write("\n".join(lines) + "\n")
        f.write(".ends " + SUBCKT + "\n")
    print(f"seq_netlist: {a.out}: {sum(cells.values())} cells, {len(flops)} flops, clock rule met")


if __name__ == "__main__":
    main()
