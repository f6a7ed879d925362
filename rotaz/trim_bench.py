"""ROTAZ trim bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from rotaz.measure import gain_error_pct, gain_from_two, read_figures
from rotaz.trim import GAIN_TARGET, GAIN_TARGETS, trim_batched

ROOT = Path(__file__).resolve().parents[1]

TRIM_TEMP_C = 27.0        # a tester trims at room temperature and nominal supply
TRIM_VDD_V = 1.8
TRIM_N_AVG = 1            # simulated conversions are noiseless (see rotaz.trim on N_DEFAULT)
VICM = 0.8                # input common mode for the trim and the corner measurement (V)
VLO, VHI = 0.010, 0.090   # the procedure's two inputs (V)
VLO4, VHI4 = 0.020, 0.180  # gain 4's two inputs at the corner, the same OUT levels (V)

# Timing (s). Clock: rising edges at 50 ns + k x 100 ns (benches/harness.inc); RSTN released at
# 20 ns passes the two reset flops on the edges at 50 and 150 ns. Each EN rises 10 ns after a
# clock edge; the first gated edge comes 90 ns later, then 8 cycles of auto-zero and 5 of
# amplify: VALID about 1.39 us after EN. EN stays high until 110 ns after that, then is low for
# 300 ns, during which the inputs and TRIM move (complete 200 ns before the next EN).
T_FIRST_EN = 360e-9
T_VALID_AFTER_EN = 1390e-9
T_EN_HIGH = 1500e-9
T_EN_LOW = 300e-9
T_PERIOD_CONV = T_EN_HIGH + T_EN_LOW
T_SETTLE_BEFORE_EN = 200e-9
T_EDGE_DIGITAL = 1e-9
T_EDGE_INPUT = 10e-9
T_VALID_WINDOW = 60e-9    # VALID must rise within +-60 ns of its expected time
# The transient ends 10 ns after the latest time at which the last VALID is accepted, before the
# last EN falls: every figure is read as a VALID rises, and the power-down that follows the last
# conversion (about 230 time steps of the core switching off) would measure nothing.
T_STOP_AFTER_LAST_EN = T_VALID_AFTER_EN + T_VALID_WINDOW + 10e-9
# Transient steps: TSTEP 1 ns, and the largest step 20 ns rather than ngspice's default, the smaller
# of TSTEP and a fiftieth of the span, which held every step to 1 ns where nothing moves. Truncation
# error control sets the steps where something does: the clock's 1 ns edges are breakpoints, and
# the phase changes took steps of 0.03 ns either way. Against the 1 ns cap the same dice gave
# gain_err_pct within 0.001 % at tt (nominal and two mismatch samples) and ss_cold, the same codes,
# with about 45 % less ngspice time (doc/notes/ci-time.md, which also tells why fs_cold could not be
# compared with the OTA of this commit).
T_STEP = 1e-9
T_STEP_MAX = 20e-9

# Drawn values that no temperature or supply moves: MIM units of Cs and Cf (the kit's MIM
# subcircuit holds one capacitor c1), flattened ngspice names. They sit in rotaz_core, a SPICE
# level that is never extracted, so the names hold when leaf cells are replaced by layout.
FINGERPRINT = {
    "mm_fp_cs0": "@c.xdut.xcore.xcs0.xc0.c1[capacitance]",
    "mm_fp_cs9": "@c.xdut.xcore.xcs9.xc9.c1[capacitance]",
    "mm_fp_cf0": "@c.xdut.xcore.xcf0.c1[capacitance]",
    "mm_fp_cf11": "@c.xdut.xcore.xcf11.c1[capacitance]",
}

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|no such vector|is not a valid .* line|"
                        r"^undefined parameter|unable to open|cannot open|^too (few|many) parameters for subcircuit|"
                        r"could not find", re.I)


class BenchError(Exception):
    """A simulation failed or gave a result that can't be trusted."""


def _ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def en_times(count):
    """EN rising times (s) of count conversions in one transient."""
    return [T_FIRST_EN + k * T_PERIOD_CONV for k in range(count)]


def _pwl(initial, changes, edge):
    """A PWL source text: initial value, then each (time, value) change ramps over edge from
    time on. Values are numbers or parameter expressions such as '{vddd}'."""
    points, last = [("0", initial)], initial
    for time, value in changes:
        if value != last:
            points += [(_ns(time), last), (_ns(time + edge), value)]
            last = value
    body = " ".join(f"{t} {v}" for t, v in points)
    return f"pwl({body})"


def _conversion(item):
    """(code, vin, gain) of a conversion given as (code, vin) (gain 8) or (code, vin, gain), gain 8 or 4."""
    if len(item) == 2:
        return item[0], item[1], 8
    if len(item) == 3 and item[2] in GAIN_TARGETS and not isinstance(item[2], bool):
        return tuple(item)
    raise BenchError(f"a conversion is (code, vin) or (code, vin, gain) with gain 8 or 4, not {item!r}")


def stimulus(conversions):
    """The PWL sources on the harness's stimulus nodes for a list of (code, vin_volts) or (code, vin_volts, gain):
    gain 8 (GAIN low) unless a conversion names gain 4 (GAIN high). GAIN moves with the inputs and TRIM, only
    while EN is low, so that the sequencer's g4 takes it in power-down."""
    conversions = [_conversion(item) for item in conversions]
    starts = en_times(len(conversions))
    en_changes = []
    for t_en in starts:
        en_changes += [(t_en, "{vddd}"), (t_en + T_EN_HIGH, "0")]
    moves = [t_en - T_SETTLE_BEFORE_EN - T_EDGE_INPUT for t_en in starts]

    def volts(x):
        return f"{x:.6f}"

    inp = [(t, volts(VICM + vin / 2)) for t, (_, vin, _) in zip(moves, conversions)]
    inn = [(t, volts(VICM - vin / 2)) for t, (_, vin, _) in zip(moves, conversions)]
    lines = ["* stimulus: EN 10 ns after a clock edge; inputs and TRIM move only while EN is low",
             f"ven en_s 0 {_pwl('0', en_changes, T_EDGE_DIGITAL)}",
             f"vinp inp_s 0 {_pwl(inp[0][1], inp[1:], T_EDGE_INPUT)}",
             f"vinn inn_s 0 {_pwl(inn[0][1], inn[1:], T_EDGE_INPUT)}"]
    for bit in range(5):
        levels = [(t, "{vddd}" if (code >> bit) & 1 else "0") for t, (code, _, _) in zip(moves, conversions)]
        lines.append(f"vt{bit} trim{bit}_s 0 {_pwl(levels[0][1], levels[1:], T_EDGE_DIGITAL)}")
    gains = [(t, "{vddd}" if gain == 4 else "0") for t, (_, _, gain) in zip(moves, conversions)]
    lines.append("* GAIN: low for gain 8, high for gain 4")
    lines.append(f"vgain gain_s 0 {_pwl(gains[0][1], gains[1:], T_EDGE_DIGITAL)}")
    return lines, starts[-1] + T_STOP_AFTER_LAST_EN


def header_params(header_text):
    """The header's own parameters after its .temp line ({name: text}), vdd and the corner's."""
    lines = header_text.splitlines()
    temps = [i for i, line in enumerate(lines) if line.lower().startswith(".temp")]
    if not temps:
        raise BenchError("the header sets no temperature")
    found = {}
    for line in lines[temps[-1] + 1:]:
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line.strip(), re.I)
        if match:
            found[match[1].lower()] = match[2]
    if "vdd" not in found:
        raise BenchError("the header sets no vdd")
    return found


def deck_text(conversions, header, netlist, includes, at_trim, params):
    """One transient of the macro for a list of (code, vin) conversions.

    header, netlist: paths of signoff's header and cells; includes: further files (kit cells,
    the harness, the macro's copy); at_trim: True for the trim conditions (27 C, vdd = vddd =
    1.8 V after the header), False for the corner's own; params: the header's parameters,
    re-stated at the end since the harness sets vddd too and the last .param wins."""
    if not conversions:
        raise BenchError("a transient needs at least one conversion")
    for code, vin, _ in (_conversion(item) for item in conversions):
        if not (isinstance(code, int) and 0 <= code <= 31):
            raise BenchError(f"trim code {code!r} outside 0..31")
    final = dict(params)
    if at_trim:
        final.update(vdd=f"{TRIM_VDD_V:g}", vddd=f"{TRIM_VDD_V:g}")
    what = "trim conditions, 27 C and 1.8 V" if at_trim else "this corner's conditions"
    lines = [f"* ROTAZ trim bench: {len(conversions)} conversions at {what}",
             f".include {header}"]
    if at_trim:
        lines += [f".temp {TRIM_TEMP_C:g}", f".param vdd={TRIM_VDD_V:g} vddd={TRIM_VDD_V:g}"]
    lines += [f".include {netlist}", *(f".include {path}" for path in includes),
              "xdut vdda vssa vddd vssd inp inn vcm vref out clk rstn en gain trim0 trim1 trim2 trim3 trim4 valid rotaz_cosim"]
    sources, t_stop = stimulus(conversions)
    lines += sources
    lines.append("* the last .param wins: the harness's vddd default is overridden here")
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in final.items()))
    # signoff does the same: after a parameter defined twice, ngspice may lose one of the last ones
    lines.append(".param " + " ".join(f"trim_spare{n}=0" for n in range(20)))
    lines += [".save v(out) v(valid) v(vdda) v(vddd)", f".tran {_ns(T_STEP)} {_ns(t_stop)} 0 {_ns(T_STEP_MAX)}"]
    # the supplies as simulated, before the first EN: shows which vdd and vddd won
    lines += [".meas tran supply_a_v find v(vdda) at=100n", ".meas tran supply_d_v find v(vddd) at=100n"]
    for k in range(1, len(conversions) + 1):
        lines.append(f".meas tran vout_{k} find v(out) when v(valid)={{vddd/2}} rise={k}")
        lines.append(f".meas tran tvalid_{k} when v(valid)={{vddd/2}} rise={k}")
    # Printed before the batch analysis runs (a `run` here would run the transient twice, and
    # the Icarus process of d_cosim can't be reused).
    lines.append(".control")
    for name, device in FINGERPRINT.items():
        lines += [f"let {name} = {device}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, env, name, text, expect, temp_c):
    """Write NAME.sp in folder, run it in ngspice's batch mode, and check its log NAME.log: no error line, exit
    status 0, every analysis at temp_c, and each figure of expect printed once as a number.
    Returns (log text, {figure: value}, CPU seconds of the run)."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    command = ["ngspice", "-b", str(deck)]
    if shutil.which("stdbuf"):  # without it a message on stderr can split a printed number
        command = ["stdbuf", "-oL", *command]
    # CPU seconds of this ngspice process alone (os.wait4), which holds while other runs of the same bench go on
    # beside it in other threads (rotaz.model_bench runs its independent decks at once)
    with open(log, "w") as out:
        done = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(done.pid, 0)
        done.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log_text = log.read_text(errors="replace")
    where = f"see {log}"
    errors = [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"ngspice ({name}): {errors[0]}; {where}")
    if done.returncode != 0:
        raise BenchError(f"ngspice ({name}) exited with {done.returncode}; {where}")
    temperatures = {round(float(t), 3) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log_text)}
    if temperatures != {round(temp_c, 3)}:
        raise BenchError(f"{name} ran at {sorted(temperatures)} C, not {temp_c:g} C; {where}")
    try:
        figures = read_figures(log_text, expect=expect)
    except ValueError as error:
        raise BenchError(f"{name}: {error}; {where}") from None
    return log_text, figures, cpu


class Simulator:
    """Runs the decks of one bench run in SIGNOFF_DIR and keeps their fingerprints."""

    def __init__(self, env):
        try:
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vddd = float(env.get("SIGNOFF_VDDD", self.vdd))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.env = dict(env)
        self.params = header_params(self.header.read_text())
        self.fingerprints = []
        self.runs = 0
        self.cpu_s = 0.0
        self.includes = self._prepare()

    def _prepare(self):
        """Copies of the project's SPICE levels with $ROOT filled in, the d_cosim build linked
        here (ngspice lowers the case of a sim_args path), and the kit cells that they use."""
        copies = self.folder / "spice"
        copies.mkdir(parents=True, exist_ok=True)
        for source in sorted((ROOT / "spice").glob("*.spice")):
            text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), source.read_text())

            def link(match):
                target = Path(match[2])
                if not target.exists():
                    raise BenchError(f"{target} is missing: build it first (make seq)")
                place = self.folder / f"cosim_{target.name.lower()}"
                place.unlink(missing_ok=True)
                place.symlink_to(target)
                return f'{match[1]}./{place.name}"'

            text = re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)"', link, text)
            (copies / source.name).write_text(text)
        macro = copies / "rotaz_cosim.spice"
        harness = ROOT / "benches" / "harness.inc"
        kit = self.folder / "kit_cells.spice"
        kit.write_text(self._kit_cells([self.netlist, *copies.glob("*.spice"), harness]))
        return [kit, harness, macro]

    @staticmethod
    def _kit_cells(paths):
        """The kit's standard cells that the files instantiate and do not define."""
        text = "\n".join(path.read_text() for path in paths)
        used = set(re.findall(r"(?im)^x\S*\s.*?\b(sky130_fd_sc_hd__\w+)\s*$", text))
        used |= set(re.findall(r"(?im)^x\S*\s.*?\b(sky130_fd_sc_hd__\w+)\s+\w+\s*=", text))
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
        wanted = sorted(name for name in used if name.lower() not in defined)
        if not wanted:
            return "* no kit cells needed\n"
        library = KIT_CELLS.read_text()
        parts = ["* kit standard cells used by the macro, from " + str(KIT_CELLS)]
        for name in wanted:
            match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", library)
            if not match:
                raise BenchError(f"the kit has no cell {name}")
            parts.append(match[0])
        return "\n".join(parts) + "\n"

    def run(self, conversions, at_trim):
        """One transient; returns the outputs (V) of the conversions, in order."""
        self.runs += 1
        name = f"{'trim' if at_trim else 'corner'}{self.runs}"
        n = len(conversions)
        names = [f"vout_{k}" for k in range(1, n + 1)] + [f"tvalid_{k}" for k in range(1, n + 1)] + list(FINGERPRINT)
        text, figures, cpu = run_ngspice(
            self.folder, self.env, name,
            deck_text(conversions, self.header, self.netlist, self.includes, at_trim, self.params),
            names + ["supply_a_v", "supply_d_v"], TRIM_TEMP_C if at_trim else self.temp)
        self.cpu_s += cpu
        where = f"see {self.folder / (name + '.log')}"
        if "Transient op finished" in text:
            print(f"note: {name}: the operating point converged only by the transient fallback", file=sys.stderr)
        for key, supply in (("supply_a_v", TRIM_VDD_V if at_trim else self.vdd),
                            ("supply_d_v", TRIM_VDD_V if at_trim else self.vddd)):
            if abs(figures[key] - supply) > 0.01:
                raise BenchError(f"{key} = {figures[key]:.4f} V, not {supply:g} V: a .param did not win; {where}")
        for k, t_en in enumerate(en_times(n), start=1):
            expected = t_en + T_VALID_AFTER_EN
            if abs(figures[f"tvalid_{k}"] - expected) > T_VALID_WINDOW:
                raise BenchError(f"VALID of conversion {k} rose at {figures[f'tvalid_{k}'] * 1e9:.1f} ns, "
                                 f"expected {expected * 1e9:.1f} ns; {where}")
        self.fingerprints.append((name, {key: figures[key] for key in FINGERPRINT}))
        return [figures[f"vout_{k}"] for k in range(1, n + 1)]

    def same_mismatch(self):
        """True when every run drew the same fingerprint (relative 1e-6; one MIM unit's
        mismatch is ~0.1 %, and the values print with 7 or more digits)."""
        first = self.fingerprints[0][1]
        for name, values in self.fingerprints[1:]:
            for key, value in values.items():
                if abs(value - first[key]) > 1e-6 * abs(first[key]):
                    print(f"mismatch differs: {key} in {name} is {value:.10g} F, in "
                          f"{self.fingerprints[0][0]} {first[key]:.10g} F", file=sys.stderr)
                    return False
        return True


def main(env=None):
    """Bench `trim` (python3 -m rotaz.trim_bench, from the project root), once per corner and mismatch sample.

    a. The production trim procedure (rotaz.trim) at 27 C and 1.8 V (vdd and vddd) on this corner's process and
       mismatch seed, each step of it one ngspice transient of the macro (rotaz_cosim: the core at transistor
       level, the sequencer's RTL in Icarus through d_cosim), with n_avg = 1: a simulated conversion has no noise.
    b. The chosen code at this corner's own conditions: 10 and 90 mV in gain 8, slope -> gain_err_pct; then, in
       the same transient, 20 and 180 mV in gain 4 (GAIN high, moved while EN is low) at the same code, slope / 4
       -> gain4_err_pct. One code serves both gains: the procedure trims gain 8 alone.
    c. Every run prints the drawn capacitance of a few MIM units (no temperature or supply moves them); the
       bench fails unless all runs drew the same values (mm_same = 1).
    Prints gain_err_pct gain4_err_pct code trim_temp_c trim_vdd_v trim_n_avg slope_at_code mm_same mm_fp_ff, slope_trim (the
    chosen code's slope at 27 C, 1.8 V), slope_code0, slope_code31, trim_step_pct, and cpu_s (the CPU seconds of
    this run's ngspice processes, for the table of CI time). Exits non-zero when any
    simulation fails, a measure is missing, VALID comes at the wrong time, the analysis ran at the wrong
    temperature or supply (v(vdda), v(vddd) are read before the first EN), or the mismatch fingerprints differ.
    Reads SIGNOFF_HEADER (the corner's models, seed, .temp, vdd and params), SIGNOFF_NETLIST, SIGNOFF_DIR,
    SIGNOFF_CORNER, _VDD, _TEMP, _SEED, _VDDD, _PROCESS; passes SPICE_USERINIT_DIR on to ngspice as given.
    """
    env = dict(os.environ if env is None else env)
    sim = Simulator(env)
    result = trim_batched(lambda pairs: sim.run(list(pairs), at_trim=True), n_avg=TRIM_N_AVG, vlo=VLO, vhi=VHI)
    lo, hi, lo4, hi4 = sim.run([(result.code, VLO), (result.code, VHI), (result.code, VLO4, 4),
                                (result.code, VHI4, 4)], at_trim=False)
    slope = gain_from_two(VLO, lo, VHI, hi)
    slope4 = gain_from_two(VLO4, lo4, VHI4, hi4)
    if not sim.same_mismatch():
        raise BenchError("the ngspice runs did not draw the same mismatch")
    err, err4 = gain_error_pct(slope, GAIN_TARGET), gain_error_pct(slope4, GAIN_TARGETS[4])
    figures = {
        "gain_err_pct": err,
        "gain4_err_pct": err4,
        "code": result.code,
        "trim_temp_c": TRIM_TEMP_C,
        "trim_vdd_v": TRIM_VDD_V,
        "trim_n_avg": TRIM_N_AVG,
        "slope_at_code": slope,
        "slope4_at_code": slope4,
        "gain4_less_gain8_pct": err4 - err,
        "slope_trim": result.slope,
        "slope_code0": result.slopes[0],
        "slope_code31": result.slopes[31],
        "trim_step_pct": result.step_pct,
        "mm_same": 1,
        "mm_fp_ff": sim.fingerprints[0][1]["mm_fp_cs0"] * 1e15,
        "cpu_s": sim.cpu_s,
    }
    print(f"trim at 27 C and 1.8 V picked code {result.code} (interpolated {result.code_interp:.2f}) "
          f"in {result.conversions} conversions; then the corner {env.get('SIGNOFF_CORNER', '?')}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
