#!/usr/bin/env python3
"""Sequencer netlist to kit-cell SPICE"""
import argparse
import json
import os
import re
import sys

TOP = "rotaz_seq"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
# Cells' supply pins: the wells sit on their rails, as in the kit's tap cells.
SUPPLY = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
PORT_ORDER = ["clk", "rst_n", "en", "gain"] + [f"trim_in[{i}]" for i in range(5)] + \
             ["bias_en", "ph", "valid", "g4"] + [f"trim[{i}]" for i in range(5)]
# Cells that pass a net on unchanged: the routed netlist's clock tree, its port and repair buffers.
CLOCK_BUFFER = re.compile(r"sky130_fd_sc_hd__(clkbuf|buf)_\d+$")
FLOP = re.compile(r"sky130_fd_sc_hd__(df|edf|sdf)")             # edge-triggered flops, not delay cells
LATCH = re.compile(r"sky130_fd_sc_hd__(dlx|dlr)")               # level-sensitive latches (not the clock gate)
# The one latch the design has: g4 (rtl/rotaz_seq.sv), transparent while the bias_en register's output is low.
# Its enable is that register's output, not a clock; the rule checks it by instance and net.
GAIN_LATCH = ("u_g4", "sky130_fd_sc_hd__dlxtn_1")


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
    nm = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    return nm if re.match(r"[A-Za-z]", nm) else "n" + nm      # never a bare number: node 0 is ground


def spef_net_caps(path):
    """Each net's total capacitance in F, by name, from a SPEF (its *D_NET lines, in its *C_UNIT)."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|NF|UF|F)\s*$", text, re.M)
    if not unit:
        sys.exit(f"seq_netlist: {path} has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}[unit.group(2)]
    head = text.split("*D_NET", 1)[0]
    name_map = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", head.split("*NAME_MAP", 1)[-1], re.M))
    caps = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = name_map.get(key[1:], key) if key.startswith("*") else key
        caps[name.replace("\\", "")] = float(total) * scale     # SPEF escapes [ ] and $ with a backslash
    if not caps:
        sys.exit(f"seq_netlist: {path} has no *D_NET entries")
    return caps


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", help="Yosys JSON of the synthesised netlist (scripts/synth_seq.ys) or of the routed one")
    ap.add_argument("out", help="SPICE: one .subckt of kit cells, ports VDDD VSSD and then PORT_ORDER")
    ap.add_argument("--subckt", default="rotaz_seq_syn")
    ap.add_argument("--spef", help="add each net's wire capacitance from this SPEF, lumped to VSSD")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap.add_argument("--kit-spice",
                    default=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    a = ap.parse_args()

    design = json.load(open(a.json))["modules"]
    mod = design[TOP]
    orders = kit_pin_orders(a.kit_spice)
    errors = []

    def pin_direction(typ, pin, cell):
        if pin in cell["port_directions"]:
            return cell["port_directions"][pin]
        port = design.get(typ, {}).get("ports", {}).get(pin)     # a blackbox module's own port list
        return port["direction"] if port else None

    # Net names: a port's name, else a public net name, else n<bit>.
    names, used, by_name = {}, set(), {}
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
        width, offset, upto = len(v["bits"]), v.get("offset", 0), v.get("upto", 0)
        for i, b in enumerate(v["bits"]):
            if not isinstance(b, int):
                continue
            index = offset + (width - 1 - i if upto else i)
            by_name[n if width == 1 else f"{n}[{index}]"] = b
            if v["hide_name"] or b in names:
                continue
            nm = spice_name(n) + (f"_{index}" if width > 1 else "")
            if nm not in used:
                names[b] = nm
                used.add(nm)

    def net(b):
        if not isinstance(b, int):
            errors.append(f"constant '{b}' reached a cell pin: the synthesis script must tie it")
            return "CONST"
        if b not in names:                          # an unnamed net: n<bit>, unless a named net took that
            nm = f"n{b}"
            while nm in used:
                nm += "_"
            names[b] = nm
            used.add(nm)
        return names[b]

    # Instances, and the clock rule: the ungated clock drives the clock gate alone, every flop on its output.
    lines, loads, driver = [], {}, {}
    clk_bit = ports["clk"]["bits"][0]
    gclk_bits, flops, latches = set(), [], []
    for k, (cname, c) in enumerate(sorted(mod["cells"].items())):
        typ = c["type"]
        if typ not in orders:
            errors.append(f"cell {typ} is not in the kit's SPICE")
            continue
        conns = {}
        for pin in orders[typ]:
            bits = c["connections"].get(pin, [])
            if pin in SUPPLY:
                conns[pin] = SUPPLY[pin]
            elif bits:
                conns[pin] = net(bits[0])
                if isinstance(bits[0], int):
                    if pin_direction(typ, pin, c) == "input":
                        loads.setdefault(bits[0], []).append((typ, pin))
                    else:
                        driver[bits[0]] = (cname, typ)
            elif pin_direction(typ, pin, c) == "output":
                conns[pin] = f"nc_{k}_{pin.lower()}"     # an output left open: a tie cell's other level, a dummy load
            else:
                errors.append(f"{cname} ({typ}) leaves pin {pin} unconnected")
                conns[pin] = "NC"
        if typ == CLOCK_GATE:
            gclk_bits.add(c["connections"]["GCLK"][0])
        if FLOP.match(typ):
            flops.append((cname, typ, c["connections"].get("CLK", [None])[0]))
        elif LATCH.match(typ):
            latches.append((cname, typ))
        inst = f"x{k}_{typ.split('__')[1]}"
        lines.append(f"{inst} " + " ".join(conns[p] for p in orders[typ]) + f" {typ}")

    def clocked_by_gate(bit):
        """Follow the clock back through non-inverting buffers to the gate's output."""
        for _ in range(len(mod["cells"]) + 1):
            if bit in gclk_bits:
                return True
            cname, typ = driver.get(bit, (None, ""))
            if not CLOCK_BUFFER.match(typ):
                return False
            bit = mod["cells"][cname]["connections"]["A"][0]
        return False

    def source(bit):
        """Follow a net back through non-inverting buffers: (cell, pin) of its first other driver, or the
        input port it comes from as (None, port)."""
        for _ in range(len(mod["cells"]) + 1):
            if bit not in driver:
                port = [p for p in PORT_ORDER if ports[p]["bits"][0] == bit]
                return (None, port[0] if port else None)
            cname, typ = driver[bit]
            if not CLOCK_BUFFER.match(typ):
                outs = [p for p, b in mod["cells"][cname]["connections"].items() if b and b[0] == bit]
                return (cname, outs[0] if outs else None)
            bit = mod["cells"][cname]["connections"]["A"][0]
        return (None, None)

    clk_loads = loads.get(clk_bit, [])
    if clk_loads != [(CLOCK_GATE, "CLK")]:
        errors.append(f"the ungated clock drives {clk_loads}, not the clock-gate cell alone")
    for cname, typ, ck in flops:
        if not clocked_by_gate(ck):
            errors.append(f"flop {cname} ({typ}) is not on the gated clock")
    if not flops:
        errors.append("no flops found")
    # The latches: u_g4 alone, D from port gain, Q to port g4, and GATE_N on the output of the very flop (on the
    # gated clock, checked above) that drives port bias_en, each through buffers only. This is a clock rule, not a
    # check of function: what g4 does (follow GAIN in off, hold through a conversion) is the seq bench's.
    for cname, typ in latches:
        if (cname.lstrip("\\"), typ) != GAIN_LATCH:
            errors.append(f"latch {cname} ({typ}) is not the gain latch {GAIN_LATCH[0]} ({GAIN_LATCH[1]})")
            continue
        conn = mod["cells"][cname]["connections"]
        gate_src = source(conn["GATE_N"][0])
        bias_src = source(ports["bias_en"]["bits"][0])
        if gate_src != bias_src or gate_src[1] != "Q" or gate_src[0] not in {f for f, _, _ in flops}:
            errors.append(f"latch {cname}: GATE_N comes from {gate_src}, not from the Q of the flop that drives "
                          f"bias_en ({bias_src})")
        if source(conn["D"][0]) != (None, "gain"):
            errors.append(f"latch {cname}: D comes from {source(conn['D'][0])}, not from port gain")
        if source(ports["g4"]["bits"][0]) != (cname, "Q"):
            errors.append(f"latch {cname}: port g4 comes from {source(ports['g4']['bits'][0])}, not from its Q")

    # Wire capacitance of each net, lumped to VSSD (the extractor's total: ground and coupling parts).
    wires = []
    if a.spef:
        for n, cap in sorted(spef_net_caps(a.spef).items()):
            if n not in by_name:
                errors.append(f"SPEF net {n} is not in the netlist")
            elif cap > 0:
                wires.append((net(by_name[n]), cap))

    if errors:
        for e in errors:
            print("seq_netlist:", e, file=sys.stderr)
        sys.exit(1)

    cells = {}
    for c in mod["cells"].values():
        cells[c["type"]] = cells.get(c["type"], 0) + 1
    with open(a.out, "w") as f:
        f.write(f"* Written by scripts/seq_netlist.py from {a.json}"
                + (f" and {a.spef}" if a.spef else "") + ": generated, do not edit or commit\n")
        f.write(f"* ROTAZ sequencer as sky130_fd_sc_hd cells: {sum(cells.values())} cells, "
                f"{len(flops)} flops, all on the gated clock; the ungated clock reaches only "
                f"{CLOCK_GATE}; {len(latches)} latch ({GAIN_LATCH[0]}, enabled by the bias_en flop's output).\n")
        f.write("* cells: " + ", ".join(f"{t.split('__')[1]} {n}" for t, n in sorted(cells.items())) + "\n")
        f.write(".subckt " + a.subckt + " VDDD VSSD " + " ".join(spice_name(p) for p in PORT_ORDER) + "\n")
        f.write("\n".join(lines) + "\n")
        if wires:
            f.write(f"* wire capacitance of {len(wires)} nets from the SPEF, "
                    f"{sum(c for _, c in wires) * 1e15:.2f} fF in all\n")
            for k, (n, cap) in enumerate(wires):
                f.write(f"cw{k} {n} VSSD {cap * 1e15:.4f}f\n")
        f.write(".ends " + a.subckt + "\n")
    print(f"seq_netlist: {a.out}: {sum(cells.values())} cells, {len(flops)} flops, "
          f"{len(latches)} latch{'' if len(latches) == 1 else 'es'}, clock rule met"
          + (f", {len(wires)} wire capacitors" if wires else ""))


if __name__ == "__main__":
    main()
