"""ROTAZ model bench."""

import dataclasses
import json
from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import sys
from pathlib import Path

from rotaz import model
from rotaz.trim_bench import BenchError, Simulator, _ns, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CORE = ROOT / "spice" / "rotaz_core.spice"

VID_V = 0.050             # the comparison's differential input
VICM_V = 0.8              # its common mode, unless the run sets vicm
CODE = 16                 # trim code of the comparison
N_AMP_CYCLES = 5          # the sequencer's amplify cycles before VALID
T_CLOCK_S = 100e-9
T_VALID_AFTER_PH_S = N_AMP_CYCLES * T_CLOCK_S
F_CXO_HI_HZ = 500e3       # C_XO read here: above the held node's corner, at the conversion's time scale
F_CXO_LO_HZ = 10e3        # and here, for the hold's time constant
F_CXO_DC_HZ = 10.0        # and here, far below the hold's corner: what does not relax
V_STEP_DOWN_V = 0.0625    # INN steps of the amplify connections in the charge deck: OUT from X's level to ~VREF,
V_STEP_UP_V = -0.0375     # and to ~1.2 V, the top of the output range
T_EN_MACRO_S = 260e-9     # EN of the comparison, 10 ns after a clock edge
T_VALID_AFTER_EN_S = 90e-9 + 800e-9 + 500e-9
T_VALID_MACRO_S = T_EN_MACRO_S + T_VALID_AFTER_EN_S
T_VALID_WINDOW_S = 60e-9
T_STOP_AFTER_VALID_S = 70e-9
# The gain-4 conversion: a transient of its own, GAIN high from the start, with the gain-8 conversion's timing. In
# the gain-8 transient after its conversion and a 300 ns power-down it cost more: at tt the power-down alone took
# 29 s at the deck's tolerances, the whole second conversion 50 s against 33 s from t = 0, OUT within 8 uV
# (doc/notes/ci-time.md).
VID4_V = 0.100            # its differential input: OUT at about 0.8 V as the gain-8 conversion's
# The bench's three independent chains of ngspice runs (blocks then parts; charge; the macro's two conversions) run
# at once, each ngspice single-threaded (corner_params, main): a planted fault reruns this bench at five corners one
# after the other, with one job.

_X_SWITCH = re.compile(r"^(x\S+)\s+OUT\s+X\s+(\S+)\s+(VDDA\s+VSSA\s+rotaz_tgx?)\s*$", re.I)
_DUMMY = re.compile(r"^(x\S+)\s+X\s+X\s+(\S+)\s+(VDDA\s+VSSA\s+rotaz_tgx?)\s*$", re.I)
_PHASE = re.compile(r"^x\S+\s+PH\s+VDDA\s+VSSA\s+P1E\s+P1\s+P2\s+G4\s+P1B\s+P2B\s+rotaz_phase\s*$", re.I)
_UNIT = re.compile(r"^x\S+\s+X\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=4\s+l=4\s*$", re.I)
_BLOCK10 = re.compile(r"^x\S+\s+X\s+(B|BB)\s+rotaz_cs10\s*$", re.I)
# the input switches of the two halves: INP to B on P1, to BB on P1B; INN to B on P2, to BB on P2B
_IN_SWITCH = re.compile(r"^x\S+\s+(INP|INN)\s+(B|BB)\s+(P1|P2|P1B|P2B)\s+VDDA\s+VSSA\s+rotaz_tg\s*$", re.I)
# gain 4's hold of BB on VREF: one NMOS, gate G4
_BB_HOLD = re.compile(r"^x\S+\s+BB\s+G4\s+VREF\s+VSSA\s+sky130_fd_pr__nfet_\S+(\s+\w+\s*=\s*\S+)*\s*$", re.I)
_OTHER_ON_X = re.compile(r"^(x\S+)\s+X\s+(\S+\s+\S+\s+VDDA\s+VSSA\s+rotaz_tgx?)\s*$", re.I)
_OTA = re.compile(r"^(x\S+\s+VDDA\s+VSSA\s+\S+\s+)X(\s+OUT\s+.*\brotaz_ota)\s*$", re.I)
_B_WIRE = re.compile(r"^c\S*\s+(B|BB)\s+VSSA\s+(\S+)\s*$", re.I)
CORE_PORTS = "VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0 T1 T2 T3 T4".split()
PARTS_SWITCH_UNITS = 6    # benches/model_parts.sp reads the on-resistance of six input switch units in parallel


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.strip(), re.I)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def derive_core(text):
    """The core of spice/rotaz_core.spice as two derived subcircuits, and what was found in it.

    rotaz_core_s: the phase generator taken out and P1E, P1, P2, P1B, P2B made ports (held at a phase's levels:
    in gain 8 P1B = P1 and P2B = P2, in gain 4 P1B = P2B = 0 and the core's port G4 = 1), the X ends of the X
    switch, its dummy and any other switch on X through 0 V sources whose current is QX (1 V per A), the OTA's
    inverting input through one whose current is QO, X a port.
    rotaz_core_q: the same sensing with the phase generator in place; X, P1E and P2 ports.
    info counts what the model takes from the core: Cs's units on B (cs_a_units, gain 4's Cs_a) and on BB
    (cs_b_units), Cf's, the wiring of B and BB, the input switch units of each half and BB's hold on VREF.
    Raises BenchError when the core does not have the expected X switch, dummy, phase generator (with G4, P1B
    and P2B), capacitors, input switches of both halves or BB's hold."""
    match = re.search(r"(?ims)^\.subckt\s+rotaz_core\s+(.*?)$(.*?)^\.ends\b.*?$", text)
    if not match:
        raise BenchError(f"{CORE} defines no rotaz_core")
    ports, body = match[1].split(), match[2].splitlines()
    if [p.upper() for p in ports] != CORE_PORTS:
        raise BenchError(f"rotaz_core's ports are {' '.join(ports)}, not {' '.join(CORE_PORTS)}, which the model's "
                         "decks connect by position")
    info = {"ota": 0, "other_switches_on_x": 0, "x_switch_units": 0, "dummy_units": 0, "cs_units": 0,
            "cs_a_units": 0, "cs_b_units": 0, "cf_units": 0, "c_b_wire_f": 0.0, "c_bb_wire_f": 0.0,
            "in_switches": {}, "bb_hold": 0}
    static, edges = [], []
    for line in body:
        stripped = line.strip()
        if _PHASE.match(stripped):
            edges.append(stripped)
            continue
        sw, dummy, ota = _X_SWITCH.match(stripped), _DUMMY.match(stripped), _OTA.match(stripped)
        if ota:
            info["ota"] += 1
            stripped = f"{ota[1]}XI{ota[2]}"
        elif sw:
            info["x_switch_units"] += 1
            stripped = f"{sw[1]} OUT XS {sw[2]} {sw[3]}"
        elif dummy:
            info["dummy_units"] += 1
            stripped = f"{dummy[1]} XD XD {dummy[2]} {dummy[3]}"
        elif _OTHER_ON_X.match(stripped):
            other = _OTHER_ON_X.match(stripped)
            info["other_switches_on_x"] += 1
            stripped = f"{other[1]} XH {other[2]}"
        block = _BLOCK10.match(stripped)
        if not block and re.match(r"^x\S+\s+X\s+\S+\s+rotaz_cs10\s*$", stripped, re.I):
            raise BenchError(f"a block of Cs on X to neither B nor BB, which the model does not count: {stripped}")
        if block:
            info["cs_units"] += 10
            info["cs_a_units" if block[1].upper() == "B" else "cs_b_units"] += 10
        unit = _UNIT.match(stripped)
        if unit and unit[1].upper() == "Z":
            info["cf_units"] += 1
        wire = _B_WIRE.match(stripped)
        if wire:
            info["c_b_wire_f" if wire[1].upper() == "B" else "c_bb_wire_f"] += _spice_number(wire[2])
        switch = _IN_SWITCH.match(stripped)
        if switch:
            key = tuple(w.upper() for w in switch.groups())
            info["in_switches"][key] = info["in_switches"].get(key, 0) + 1
        if _BB_HOLD.match(stripped):
            info["bb_hold"] += 1
        static.append(stripped)
        edges.append(stripped)
    for line in static:
        words = line.split()
        if len(words) > 2 and not line.startswith("*") and "X" in [w.upper() for w in words[1:-1]]:
            cell = words[-1].lower() if "=" not in words[-1] else words[3].lower()
            if words[0][0].lower() == "c" or cell in ("sky130_fd_pr__cap_mim_m3_1", "rotaz_cs10", "rotaz_trim"):
                continue
            raise BenchError(f"a device on X whose current the model does not sense: {line}")
    if len([line for line in edges if _PHASE.match(line)]) != 1:
        raise BenchError("the core has no phase generator (rotaz_phase on PH, P1E, P1, P2, G4, P1B, P2B)")
    if info["ota"] != 1:
        raise BenchError(f"the core's OTA with its inverting input on X was not found once: {info}")
    if not info["x_switch_units"] or not info["dummy_units"]:
        raise BenchError(f"the core's X switch or its dummy was not found: {info}")
    if not info["cs_a_units"] or not info["cs_b_units"] or not info["cf_units"]:
        raise BenchError(f"the core's Cs halves (B, BB) or Cf units were not found: {info}")
    wanted = {("INP", "B", "P1"), ("INP", "BB", "P1B"), ("INN", "B", "P2"), ("INN", "BB", "P2B")}
    if set(info["in_switches"]) != wanted:
        raise BenchError(f"the core's input switches are not INP and INN to B on P1, P2 and to BB on P1B, P2B: "
                         f"{sorted(info['in_switches'])}")
    sw = info["in_switches"]
    info["in_sw_units"] = sw[("INP", "B", "P1")] + sw[("INP", "BB", "P1B")]
    info["in_sw_a_units"] = sw[("INP", "B", "P1")]
    if info["in_sw_units"] != PARTS_SWITCH_UNITS:
        raise BenchError(f"the core has {info['in_sw_units']} INP switch units, the parts deck reads "
                         f"{PARTS_SWITCH_UNITS}: change benches/model_parts.sp with the core")
    if info["bb_hold"] != 1:
        raise BenchError(f"BB's hold on VREF (one NMOS, gate G4) was found {info['bb_hold']} times, not once")
    sense = ["* the X ends of the X switch, its dummy and the other switches on X (the power-down hold) through 0 V",
             "* sources; QX = their current into X (1 V per A): the only conducting paths into X",
             "vsxm XS X 0", "vsdm XD X 0", "vshm XH X 0",
             "hsxm QX QM vsxm 1", "hsdm QM QN vsdm 1", "hshm QN VSSA vshm 1",
             "* the OTA's inverting input through a 0 V source; QO = the current into the OTA's input (1 V per A)",
             "vsin X XI 0", "hsin QO VSSA vsin 1"]
    out = ["* derived by rotaz.model_bench from rotaz_core (spice/rotaz_core.spice); written for one run",
           f".subckt rotaz_core_s {' '.join(ports)} P1E P1 P2 P1B P2B QX X", *static, *sense, ".ends rotaz_core_s",
           f".subckt rotaz_core_q {' '.join(ports)} QX X P1E P2 QO", *edges, *sense, ".ends rotaz_core_q"]
    return "\n".join(out) + "\n", info


def ota_devices(netlist_text):
    """Instance names of the OTA's devices that the model reads at its operating point, and its MIM sizes:
    {'pair': [(name, model)], 'mirror': [...], 'tail': [...], 'cc': [(w, l)], 'ccaz': [(w, l)]}.
    The inverting input's pair units (gate INN), the mirror's diode units (gate = drain = NM), the tail units
    (drain TAIL, gate VBNF); Cc (NC to OUT) and Cc_AZ (NA to OUT). Names as in the netlist (schematic or
    extracted, whose nets keep the schematic's names)."""
    match = re.search(r"(?ims)^\.subckt\s+rotaz_ota\b.*?$(.*?)^\.ends\b", netlist_text)
    if not match:
        raise BenchError("the netlist has no rotaz_ota")
    lines, joined = match[1].splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    found = {"pair": [], "mirror": [], "tail": [], "cc": [], "ccaz": []}
    for line in joined:
        words = line.split()
        name = words[0].lower()
        if len(words) >= 6 and "fet" in words[5]:
            d, g, s, b, dev = (w.lower() for w in words[1:6])
            if g == "inn" and "nfet" in dev:
                found["pair"].append((name, dev))
            elif d == g == "nm" and "pfet" in dev:
                found["mirror"].append((name, dev))
            elif d == "tail" and g == "vbnf" and "nfet" in dev:
                found["tail"].append((name, dev))
        elif len(words) >= 4 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.]+)", line))
            size = {k.lower(): float(v) for k, v in size.items()}
            ends = {words[1].lower(), words[2].lower()}
            key = "cc" if ends == {"nc", "out"} else "ccaz" if ends == {"na", "out"} else None
            if key:
                found[key].append((size["w"], size["l"]))
    for key, items in found.items():
        if not items:
            raise BenchError(f"the OTA's {key} devices were not found in the netlist")
    return found


def block_deck(sim, core_file, ota, vicm, code=CODE, x_az_v=None):
    """The block decks: benches/model_blocks.sp (the core in each phase's connection) when x_az_v is None,
    else benches/model_parts.sp (the OTA, the bank, the switches and MIM units alone), which pins the OTA's
    input at x_az_v, the level of X in auto-zero from the first."""
    text = (BENCHES / ("model_blocks.sp" if x_az_v is None else "model_parts.sp")).read_text()

    def tpins(node):
        return " ".join(node if (code >> bit) & 1 else "0" for bit in range(5))

    def device(path, name, dev, what):
        return f"@m.{path}.{name}.m{dev}[{what}]"

    op = []
    for key, what, figure in (("pair", "gm", "gm1_s"), ("mirror", "gm", "gm3_s"), ("tail", "id", "i_tail_a")):
        terms = " + ".join(device("xcz.xota", n, d, what) for n, d in ota[key])
        op += [f"let {key}_v = {terms}", f'echo "blk_{figure} = $&{key}_v"']
    mims, mimlines = ["xmu mu 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1", "rmu mu 0 1"], []
    mimlines.append('let cu = @c.xmu.c1[capacitance]')
    mimlines.append('echo "blk_c_unit_f = $&cu"')
    for key in ("cc", "ccaz"):
        parts = []
        for k, (w, l) in enumerate(ota[key]):
            mims += [f"xm{key}{k} m{key}{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} MF=1",
                     f"rm{key}{k} m{key}{k} 0 1"]
            parts.append(f"@c.xm{key}{k}.c1[capacitance]")
        mimlines += [f"let {key} = {' + '.join(parts)}", f'echo "blk_{key}_f = $&{key}"']
    bank = []
    for c in model.BANK_CODES:
        for bit in range(5):
            bank.append(f"alter vt{bit}t dc = {sim.vdd:g}" if (c >> bit) & 1 else f"alter vt{bit}t dc = 0")
        bank += ["ac lin 1 100k 100k", "let cb = imag(i(vxt)) / (2 * pi * frequency)",
                 f'echo "blk_bank_{c:02d}_f = $&cb"']
    levels = []
    for lv in model.LEVELS_V:
        levels += [f"alter vlev dc = {lv:g}", "op", "let off = v(inp_o) - v(inn_o)",
                   f'echo "{model.level_name(lv)} = $&off"']
    fields = {"HEADER": str(sim.header), "NETLIST": str(sim.netlist), "KIT": str(sim.includes[0]),
              "CORE": str(core_file), "VICM": f"{vicm:g}", "TZ": tpins("vdda_z"), "TA": tpins("vdda_a"),
              "TC": tpins("vdda_c"), "OPLINES": "\n".join(op), "MIMS": "\n".join(mims),
              "MIMLINES": "\n".join(mimlines), "BANKLINES": "\n".join(bank), "LEVELLINES": "\n".join(levels),
              "FQHI": f"{F_CXO_HI_HZ:g}", "FQLO": f"{F_CXO_LO_HZ:g}", "FQDC": f"{F_CXO_DC_HZ:g}",
              "XAZ": f"{x_az_v or 0:.9g}", "VDD": f"{sim.vdd:g}"}
    return _fill(text, fields)


def charge_deck(sim, core_file, vicm, code=CODE):
    """The X switch's charge transient, from benches/model_charge.sp: BIAS_EN at 100 ns (power-down before,
    from the operating point), PH N_AZ cycles later, run to 490 ns after PH; beside it the amplify connection
    twice, its INN stepped by V_STEP_DOWN_V and V_STEP_UP_V with the conversion's P2, its DC paths on X and Y
    opened at PH."""
    t_ben, t_ph = 100e-9, 100e-9 + model.N_AZ_CYCLES * T_CLOCK_S
    fields = {"HEADER": str(sim.header), "NETLIST": str(sim.netlist), "KIT": str(sim.includes[0]),
              "CORE": str(core_file), "VICM": f"{vicm:g}", "TBEN": _ns(t_ben), "TBEN2": _ns(t_ben + 0.2e-9),
              "TPH": _ns(t_ph), "TPH2": _ns(t_ph + 0.2e-9), "TREAD": f"{T_VALID_AFTER_PH_S - 10e-9:g}",
              "TSTOP": _ns(t_ph + T_VALID_AFTER_PH_S),
              "VHALF": f"{sim.vdd / 2:g}", "VDHALF": f"{sim.vddd / 2:g}",
              "TQ": " ".join("vddd" if (code >> bit) & 1 else "0" for bit in range(5)),
              "TD": " ".join("vdda_d" if (code >> bit) & 1 else "0" for bit in range(5)),
              "TU": " ".join("vdda_u" if (code >> bit) & 1 else "0" for bit in range(5)),
              "VDOWN": f"{V_STEP_DOWN_V:g}", "VUP": f"{V_STEP_UP_V:g}", "TGATE": f"{t_ph:.6g}"}
    return _fill((BENCHES / "model_charge.sp").read_text(), fields)


def macro_deck(sim, vicm, vid=VID_V, code=CODE, r_extra_ohm=0.0, gain4=False):
    """The comparison, from benches/model_macro.sp: one conversion of vid, in gain 8, or in gain 4 (GAIN high from
    the start) when gain4 is true. r_extra_ohm adds a resistor in series with each input source (on top of the
    harness's 1 kOhm), for the source-impedance check of rotaz.model_uses."""
    kit, harness, macro = sim.includes
    trims = [f"vt{bit} trim{bit}_s 0 {'{vddd}' if (code >> bit) & 1 else '0'}" for bit in range(5)]
    params = ".param " + " ".join(f"{k}={v}" for k, v in sim.params.items())
    params += "\n.param " + " ".join(f"model_spare{n}=0" for n in range(20))
    en = f"pwl(0 0 {_ns(T_EN_MACRO_S)} 0 {_ns(T_EN_MACRO_S + 1e-9)} {{vddd}})"
    inp, inn = f"{{{vicm:g} + {vid:g} / 2}}", f"{{{vicm:g} - {vid:g} / 2}}"
    gain = "{vddd}" if gain4 else "0"
    t_stop = T_VALID_MACRO_S + T_STOP_AFTER_VALID_S
    text = _fill((BENCHES / "model_macro.sp").read_text(),
                 {"HEADER": str(sim.header), "NETLIST": str(sim.netlist), "KIT": str(kit), "HARNESS": str(harness),
                  "MACRO": str(macro), "EN": en, "VINP": inp, "VINN": inn, "GAIN": gain,
                  "TSTOP": _ns(t_stop), "TRIMLINES": "\n".join(trims), "PARAMS": params})
    if r_extra_ohm:
        text = text.replace("vinp inp_s 0", "rxp inp_s inp_x {:g}\nvinp inp_x 0".format(r_extra_ohm))
        text = text.replace("vinn inn_s 0", "rxn inn_s inn_x {:g}\nvinn inn_x 0".format(r_extra_ohm))
    return text


def _fill(text, fields):
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise BenchError(f"template fields not filled: {sorted(set(left))}")
    return text


def run_deck(sim, name, text, expect, temp_c):
    """Run one deck in SIGNOFF_DIR; returns (figures, cpu seconds). Fails on any ngspice error, a wrong
    temperature or a missing figure."""
    _, figures, cpu = run_ngspice(sim.folder, sim.env, name, text, expect, temp_c)
    return figures, cpu


BLOCK_NAMES = ["blk_temp_k", "blk_x_az_dev_v", "blk_out_az_dev_v", "blk_gm1_s", "blk_gm3_s", "blk_i_tail_a",
               "blk_res_noise_ratio", "blk_cx_f", "blk_cx_over_cs", "blk_f_az_hz", "blk_g_ac", "blk_f_amp_hz",
               "blk_az_x_v", "blk_az_q_c", "blk_amp_out_v", "blk_az_q4_c", "blk_amp_out4_v"]


def part_names():
    names = ["blk_r_on_in_ohm", "blk_c_unit_f", "blk_cc_f", "blk_ccaz_f", "blk_cxo_hi_f", "blk_cxo_lo_f",
             "blk_cxo_dc_f"]
    names += [f"blk_bank_{c:02d}_f" for c in model.BANK_CODES]
    names += [model.level_name(lv) for lv in model.LEVELS_V]
    return names


def block_names():
    return BLOCK_NAMES + part_names()


CHARGE_NAMES = ["chg_dq_c", "chg_dq_ota_int_c", "chg_out_read_dev_v", "chg_db_v", "chg_dx_v", "chg_dy_v", "chg_dz_v",
                "chg_dxdt_v_per_s", "chg_x_p1e_dev_v", "chg_ph_to_p2_s", "chg_x_start_dev_v", "chg_b_start_dev_v",
                "chg_z_start_dev_v", "chg_y_start_dev_v",
                *[f"chg_{d}_{n}" for d in ("down", "up") for n in
                  ("dq_sw_c", "dq_ota_int_c", "dx_v", "db_v", "dy_v", "dz_v", "dout_v", "out_start_dev_v")]]


def corner_params(sim, vicm):
    """Block runs at this corner -> (Params, block figures, charge figures, cpu seconds)."""
    core_text = CORE.read_text()
    derived, info = derive_core(core_text)
    core_file = sim.folder / "model_core.spice"
    core_file.write_text(core_text + "\n" + derived)
    ota = ota_devices(Path(sim.netlist).read_text() + "\n" + _included(sim.netlist))
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the charge transient needs nothing of the block runs: it runs beside them
        charge = pool.submit(run_deck, sim, "model_charge", charge_deck(sim, core_file, vicm), CHARGE_NAMES, sim.temp)
        blk, cpu1 = run_deck(sim, "model_blocks", block_deck(sim, core_file, ota, vicm), BLOCK_NAMES, sim.temp)
        parts, cpu3 = run_deck(sim, "model_parts",
                               block_deck(sim, core_file, ota, vicm, x_az_v=0.9 + blk["blk_x_az_dev_v"]),
                               part_names(), sim.temp)
        chg, cpu2 = charge.result()
    blk.update(parts)
    cpu1 += cpu3
    blk = dict(blk, blk_n_cf_units=float(info["cf_units"]), blk_n_cs_units=float(info["cs_units"]),
               blk_n_cs_a_units=float(info["cs_a_units"]), blk_c_b_wire_f=info["c_b_wire_f"],
               blk_c_bb_wire_f=info["c_bb_wire_f"], blk_n_in_sw_units=float(info["in_sw_units"]),
               blk_n_in_sw_a_units=float(info["in_sw_a_units"]),
               blk_f_cxo_hi_hz=F_CXO_HI_HZ, blk_f_cxo_lo_hz=F_CXO_LO_HZ, blk_f_cxo_dc_hz=F_CXO_DC_HZ)
    try:
        params = model.params_from_figures(sim.env.get("SIGNOFF_CORNER", "?"), blk, chg, T_VALID_AFTER_PH_S)
    except ValueError as error:
        raise BenchError(f"model parameters: {error}") from None
    return params, blk, chg, info, cpu1 + cpu2


def _included(netlist):
    """The text of files that the netlist includes (signoff's netlist may include its cells)."""
    parts = []
    for match in re.finditer(r"(?im)^\.include\s+(\S+)", Path(netlist).read_text()):
        path = Path(match[1].strip("'\""))
        if not path.is_absolute():
            path = Path(netlist).parent / path
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def macro_out(sim, vicm, vid=VID_V, code=CODE, r_extra_ohm=0.0, name="model_macro"):
    """OUT at VALID of one conversion on the transistors (V), and its cpu seconds."""
    outs, cpu = macro_outs(sim, vicm, vid, code, r_extra_ohm, name)
    return outs[0], cpu


def macro_outs(sim, vicm, vid=VID_V, code=CODE, r_extra_ohm=0.0, name="model_macro", vid4=None):
    """OUT at VALID on the transistors (V): [gain 8 at vid] or, with vid4, [gain 8 at vid, gain 4 at vid4], each
    from a transient of its own (the gain-4 one named NAME4), one after the other; and their cpu seconds."""
    expect = ["mac_out_v", "mac_tvalid_s", "supply_a_v", "supply_d_v"]
    runs = [(name, vid, False)] + ([(name + "4", vid4, True)] if vid4 is not None else [])
    outs, cpu = [], 0.0
    for deck, v_in, gain4 in runs:
        figures, seconds = run_deck(sim, deck, macro_deck(sim, vicm, v_in, code, r_extra_ohm, gain4), expect,
                                    sim.temp)
        for key, supply in (("supply_a_v", sim.vdd), ("supply_d_v", sim.vddd)):
            if abs(figures[key] - supply) > 0.01:
                raise BenchError(f"{deck}: {key} = {figures[key]:.4f} V, not {supply:g} V: a .param did not win")
        if abs(figures["mac_tvalid_s"] - T_VALID_MACRO_S) > T_VALID_WINDOW_S:
            raise BenchError(f"{deck}: VALID rose at {figures['mac_tvalid_s'] * 1e9:.1f} ns, expected "
                             f"{T_VALID_MACRO_S * 1e9:.0f} ns")
        outs.append(figures["mac_out_v"])
        cpu += seconds
    return outs, cpu


def params_json(params):
    return json.dumps(dataclasses.asdict(params), indent=1)


def params_from_json(text):
    raw = json.loads(text)
    raw["bank_f"] = tuple(raw["bank_f"])
    raw["levels"] = tuple(tuple(x) for x in raw["levels"])
    return model.Params(**raw)


def figures_of(params, conv, tran_out_v, blk, chg, info, conv4=None, tran_out4_v=None):
    """The bench's printed figures, in the row's units. conv4 and tran_out4_v: the gain-4 conversion of the model
    and of the transistors; without them the gain-4 figures that need the transistors are left out."""
    nz = model.noise(params, conv.gain)
    if conv4 is None:
        conv4 = model.convert(params, VID4_V, CODE, mode=4)
    nz4 = model.noise(params, conv4.gain, mode=4)
    err = conv.out_v - tran_out_v
    both = {
        "err_mv": abs(err) * 1e3,
    }
    if tran_out4_v is not None:
        err4 = conv4.out_v - tran_out4_v
        both.update(err4_mv=abs(err4) * 1e3, err4_signed_mv=err4 * 1e3, out4_v=conv4.out_v, tran_out4_v=tran_out4_v)
    both.update(noise_uv=nz.total_uv, noise4_uv=nz4.total_uv, gain4=conv4.gain, vos4_mv=conv4.vos_v * 1e3,
                noise4_az_q_uv=nz4.az_q_in_uv, noise4_amp_uv=nz4.amp_in_uv, noise4_ktc_y_uv=nz4.ktc_y_in_uv,
                noise4_ktc_bb_uv=nz4.ktc_bb_in_uv, noise4_ktc_inp_uv=nz4.ktc_inp_uv,
                noise4_over_noise=nz4.total_uv / nz.total_uv, cs_a_pf=params.cs_a_f * 1e12,
                c_bb_pf=params.c_bb_f * 1e12, r_on_a_ohm=params.r_on_a_ohm)
    return {
        **both,
        "err_signed_mv": err * 1e3,
        "out_v": conv.out_v,
        "tran_out_v": tran_out_v,
        "gain": conv.gain,
        "vos_mv": conv.vos_v * 1e3,
        "vos_charge_mv": conv.vos_charge_v * 1e3,
        "vos_kick_mv": conv.vos_kick_v * 1e3,
        "vos_level_mv": conv.vos_level_v * 1e3,
        "vos_held_mv": conv.vos_held_v * 1e3,
        "vos_az_mv": conv.vos_az_v * 1e3,
        "settle_mv": conv.settle_v * 1e3,
        "noise_az_q_uv": nz.az_q_in_uv,
        "noise_amp_uv": nz.amp_in_uv,
        "noise_ktc_y_uv": nz.ktc_y_in_uv,
        "noise_plan_total_uv": nz.plan_total_uv,
        "noise_az_in_uv": nz.az_in_uv,
        "noise_ktc_inp_uv": nz.ktc_inp_uv,
        "noise_ktc_inn_uv": nz.ktc_inn_uv,
        "az_noise_uv": nz.az_x_uv,
        "az_noise_formula_uv": nz.az_formula_uv,
        "a0_db": 20 * math.log10(conv.a0),
        "cs_pf": params.cs_f * 1e12,
        "cx_pf": params.cx_f * 1e12,
        "cf16_pf": params.cf_f(CODE) * 1e12,
        "c_unit_ff": params.c_unit_f * 1e15,
        "cxo_ff": params.cxo_f * 1e15,
        "cxo_ac_ff": blk["blk_cxo_hi_f"] * 1e15,
        "tau_hold_us": model.hold_time_constant_s(blk["blk_cxo_lo_f"] - blk["blk_cxo_dc_f"],
                                                  blk["blk_cxo_hi_f"] - blk["blk_cxo_dc_f"], F_CXO_LO_HZ) * 1e6,
        "cs_ac_pf": blk["blk_cx_f"] / blk["blk_cx_over_cs"] * 1e12,
        "cs_ac_dev_pct": 100 * model.cs_ac_deviation(blk["blk_n_cs_units"], params.c_unit_f,
                                                     blk["blk_cx_f"] / blk["blk_cx_over_cs"]),
        "cxo_step_integrated_ff": chg["chg_down_dq_ota_int_c"] / chg["chg_down_dout_v"] * 1e15,
        "cxo2_ff_per_v": params.cxo2_f_per_v * 1e15,
        "cxo_down_ff": params.cxo_at_f(params.out_az_v + chg["chg_down_dout_v"]) * 1e15,
        "cxo_up_ff": params.cxo_at_f(params.out_az_v + chg["chg_up_dout_v"]) * 1e15,
        "step_down_dout_v": chg["chg_down_dout_v"],
        "step_up_dout_v": chg["chg_up_dout_v"],
        "fast_off_down_uv": params.fast_off_v(params.out_az_v + chg["chg_down_dout_v"]) * 1e6,
        "fast_off_up_uv": params.fast_off_v(params.out_az_v + chg["chg_up_dout_v"]) * 1e6,
        "dq_sw_up_less_down_fc": (chg["chg_up_dq_sw_c"] - chg["chg_down_dq_sw_c"]) * 1e15,
        "dq_fc": params.dq_c * 1e15,
        "dq_kick_fc": model.kick_charge_c(params) * 1e15,
        "dq_ota_fc": params.dq_ota_c * 1e15,
        "dq_ota_integrated_fc": chg["chg_dq_ota_int_c"] * 1e15,
        "dq_y_fc": model.y_charge_c(params) * 1e15,
        "vos_y_mv": conv.vos_y_v * 1e3,
        "x_az_residual_uv": (params.x_p1e_v - params.x_az_v) * 1e6,
        "x_p1e_less_5ns_residual_uv": (0.9 + chg["chg_x_p1e_dev_v"] - params.x_az_v) * 1e6,
        "b_start_uv": params.b_start_dev_v * 1e6,
        "z_start_uv": params.z_start_dev_v * 1e6,
        "y_start_uv": params.y_start_dev_v * 1e6,
        "az_drift_v_per_s": chg["chg_dxdt_v_per_s"],
        "f_az_mhz": params.f_az_hz / 1e6,
        "f_amp_mhz": params.f_amp_hz / 1e6,
        "slew_v_per_us": params.slew_v_per_s / 1e6,
        "r_on_in_ohm": params.r_on_in_ohm,
        "gm3_over_gm1": params.gm3_s / params.gm1_s,
        "g_ac": blk["blk_g_ac"],
        "x_switch_units": info["x_switch_units"],
        "dummy_units": info["dummy_units"],
        "cs_a_units": info["cs_a_units"],
        "cs_b_units": info["cs_b_units"],
    }


def main(env=None):
    """ROTAZ sign-off bench `model`.

    A command bench (`python3 -m rotaz.model_bench`, from the project's root), run by signoff once per corner. Four
    ngspice runs, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, nothing shared with other benches or cached:
      1. benches/model_blocks.sp: AC, .noise and operating points of the core in each phase's connection;
      2. benches/model_parts.sp: the OTA, the trim bank, the input switches and MIM units alone;
      3. benches/model_charge.sp: the charge on X over real P1E and P2 edges, the transistor OTA on OUT;
      4. benches/model_macro.sp, twice: the macro at 50 mV in gain 8, and at 100 mV in gain 4 (GAIN high from the
       start) in a transient of its own: the comparison, never an input of the model.
    Three chains run at once, each ngspice single-threaded: 1 then 2; 3; 4 (its two transients one after the other).
    The model (rotaz.model) takes its parameters from runs 1 to 3 alone and prints model.err_mv, |model -
    transistors| at OUT, and model.noise_uv, with every term by name; beside them err4_mv and noise4_uv, the same
    for gain 4 (the model in mode 4: G and the active Cs from the mode, the noise from the gain-4 connections). It
    also writes model_params.json into $SIGNOFF_DIR, for the make targets that use the model (rotaz.model_uses).
    Exits non-zero when a run fails or a figure is missing.
    """
    env = dict(os.environ if env is None else env)
    sim = Simulator(env)
    vicm = float(env.get("SIGNOFF_VICM", VICM_V))
    with ThreadPoolExecutor(max_workers=1) as pool:
        macro = pool.submit(macro_outs, sim, vicm, vid4=VID4_V)     # beside the block and charge runs
        params, blk, chg, info, cpu_blocks = corner_params(sim, vicm)
        (tran, tran4), cpu_macro = macro.result()
    (sim.folder / "model_params.json").write_text(params_json(params))
    conv = model.convert(params, VID_V, CODE)
    conv4 = model.convert(params, VID4_V, CODE, mode=4)
    figures = figures_of(params, conv, tran, blk, chg, info, conv4, tran4)
    figures["cpu_s"] = cpu_blocks + cpu_macro
    print(f"model at {env.get('SIGNOFF_CORNER', '?')}, {VID_V * 1e3:g} mV at {vicm:g} V common mode, code {CODE}: "
          f"model {conv.out_v:.6f} V, transistors {tran:.6f} V; gain 4 at {VID4_V * 1e3:g} mV: model "
          f"{conv4.out_v:.6f} V, transistors {tran4:.6f} V")
    if abs(figures["cs_ac_dev_pct"]) > 100 * model.CS_AC_AGREEMENT:
        print(f"warning: Cs at the sampling instant (AC) is {figures['cs_ac_dev_pct']:+.3f} % off its counted units: "
              "capacitance between X and B that the model does not know, or an auto-zero loop that answers at "
              "100 kHz; err_mv judges what it does to the conversion", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
