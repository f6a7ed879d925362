"""ROTAZ conversion model."""

import dataclasses
import math

# Units are in the names: _f farad, _v volt, _s second, _hz hertz, _c coulomb, _k kelvin, _uv microvolt.
# No simulator is called here: rotaz.model_bench makes the block runs and builds Params from their figures.
K_BOLTZMANN = 1.380649e-23   # J/K
GAMMA_CHANNEL = 2.0 / 3.0    # channel-noise factor of a long-channel MOSFET in saturation
CODE_MIN, CODE_MAX = 0, 31
# The GAIN pin's two modes, named by their nominal gain: 8 (GAIN low: Cs is both halves, B and BB switch together)
# and 4 (GAIN high: only Cs_a on B samples and takes INN; BB sits on VREF through one NMOS unit for the whole
# conversion, so Cs_b stays on X as a fixed load). Every function of the conversion takes the mode as a parameter.
MODES = (8, 4)


def check_mode(mode):
    """The mode (8 or 4) as given; anything else raises ValueError."""
    if isinstance(mode, bool) or mode not in MODES:
        raise ValueError(f"gain mode {mode!r} is not one of {MODES}")
    return mode


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not a finite number")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if not value > 0:
        raise ValueError(f"{name} = {value} must be positive")
    return value


def ktc_noise_v(c_f, temp_k):
    """rms voltage (V) of kT/C: sqrt(k T / C), C in farad, T in kelvin."""
    return math.sqrt(K_BOLTZMANN * _positive("temp_k", temp_k) / _positive("c_f", c_f))


def single_pole_residual(t_s, tau_s):
    """Fraction of a step still to go after t_s on a single pole of time constant tau_s: exp(-t / tau)."""
    return math.exp(-_finite("t_s", t_s) / _positive("tau_s", tau_s))


def two_pole_residual(t_s, tau1_s, tau2_s):
    """Fraction of a step still to go after t_s through two real poles in cascade (time constants tau1, tau2):
    (tau1 exp(-t/tau1) - tau2 exp(-t/tau2)) / (tau1 - tau2), and (1 + t/tau) exp(-t/tau) when they are equal."""
    t, a, b = _finite("t_s", t_s), _positive("tau1_s", tau1_s), _positive("tau2_s", tau2_s)
    if abs(a - b) <= 1e-9 * max(a, b):
        return (1 + t / a) * math.exp(-t / a)
    return (a * math.exp(-t / a) - b * math.exp(-t / b)) / (a - b)


def slewed_residual_v(step_v, t_s, tau_s, slew_v_per_s):
    """What a step of step_v (V, either sign) still lacks after t_s: slewing at slew_v_per_s while the step
    asks more than the linear slope step / tau can give, then the single pole tau_s on the rest."""
    step, sr, tau = _finite("step_v", step_v), _positive("slew_v_per_s", slew_v_per_s), _positive("tau_s", tau_s)
    linear = sr * tau                      # the largest step that a single pole follows without slewing
    if abs(step) <= linear:
        return step * single_pole_residual(t_s, tau)
    t_slew = (abs(step) - linear) / sr
    if t_slew >= t_s:
        return math.copysign(abs(step) - sr * t_s, step)
    return math.copysign(linear, step) * single_pole_residual(t_s - t_slew, tau)


def closed_loop_gain(cs_f, cf_f, cx_f, a0):
    """G = (Cs / Cf) / (1 + 1 / (A0 beta)), beta = Cf / C_X: the charge gain less the OTA's finite gain."""
    cs, cf, cx, a0 = (_positive(n, v) for n, v in (("cs_f", cs_f), ("cf_f", cf_f), ("cx_f", cx_f), ("a0", a0)))
    beta = cf / cx
    return (cs / cf) / (1 + 1 / (a0 * beta))


def secant_a0(levels, out_az_v, out_v):
    """The OTA's static gain between OUT = out_az_v and OUT = out_v: (out - out_az) / (v_off(out) - v_off(out_az)),
    v_off(level) being its input offset (INP - INN, V) interpolated in levels, a tuple of (out_v, offset_v)
    sorted by level (extended linearly beyond its ends). At out_v = out_az_v the local slope is taken."""
    if abs(out_v - out_az_v) < 1e-3:
        lo, hi = out_az_v - 0.05, out_az_v + 0.05
        return (hi - lo) / (input_offset_v(levels, hi) - input_offset_v(levels, lo))
    d_off = input_offset_v(levels, out_v) - input_offset_v(levels, out_az_v)
    if d_off == 0:
        raise ValueError("the OTA's input offset does not change with its output level: no finite A0")
    a0 = (out_v - out_az_v) / d_off
    if not a0 > 0:
        raise ValueError(f"the OTA's gain between {out_az_v:.3f} V and {out_v:.3f} V is {a0:.4g}, not positive")
    return a0


def input_offset_v(levels, out_v):
    """The OTA's input offset (V) at output level out_v, linearly interpolated in levels ((out_v, offset_v), ...)."""
    pts = sorted(levels)
    if len(pts) < 2:
        raise ValueError("the OTA's input offset needs at least two output levels")
    out_v = _finite("out_v", out_v)
    for k in range(len(pts) - 1):
        (x0, y0), (x1, y1) = pts[k], pts[k + 1]
        if out_v <= x1 or k == len(pts) - 2:
            if out_v < x0 and k > 0:
                continue
            return y0 + (y1 - y0) * (out_v - x0) / (x1 - x0)
    raise AssertionError("unreachable")


@dataclasses.dataclass(frozen=True)
class Params:
    """One corner's model parameters, each from a block run at that corner (rotaz.model_bench)."""

    corner: str
    temp_k: float               # the corner's temperature
    vref_v: float               # output zero level
    c_unit_f: float             # one 4 x 4 um MIM unit (the sampling, feedback and trim unit; Cb)
    cs_f: float                 # Cs at the sampling instant (AC)
    cx_f: float                 # all of X at the sampling instant (AC)
    cf_main_f: float            # Cf's own units
    bank_f: tuple               # the trim bank's X-to-Z capacitance at codes 0..31 (AC)
    cxo_f: float                # X to OUT through the OTA as the conversion reads it: the charge that the OTA's input
                                # gives X per volt of OUT, t_amp after OUT's step, the OTA holding OUT (transient),
    cxo2_f_per_v: float         # q(d) = cxo_f d + cxo2_f_per_v d^2 with d = OUT - OUT_az (two steps)
    levels: tuple               # the OTA's static input offset at output levels: ((out_v, offset_v), ...)
    fast_off_1: float           # the OTA's input offset in the conversion beyond its static one, per volt of OUT
    fast_off_2: float           # from OUT_az, and per volt squared (amplify steps down and up, transient)
    out_az_v: float             # OUT (= X) in auto-zero
    dq_c: float                 # net charge that the X switch and its dummy deliver into X (transient)
    dq_ota_c: float             # net charge that the OTA's input delivers into X over the same window (transient)
    out_chg_v: float            # OUT at the end of that window (the transient's own input, 0 V)
    dx_chg_v: float             # X's, Y's and Z's movement over that window (transient)
    dy_chg_v: float
    dz_chg_v: float
    x_az_v: float               # X in auto-zero, settled (operating point of the auto-zero connection)
    x_p1e_v: float              # X as P1E opens, at the charge window's start (transient, after a wake-up)
    b_start_dev_v: float        # B, Z and Y off INP, VREF and VREF at the same instant (what auto-zero left on the
    z_start_dev_v: float        # other plates of X's capacitors; zero once the loop has settled)
    y_start_dev_v: float
    f_az_hz: float              # auto-zero loop: -3 dB frequency of X following VCM
    f_amp_hz: float             # amplify loop: -3 dB frequency of OUT against the INN source
    t_amp_s: float              # from P2 to VALID
    slew_v_per_s: float         # tail current / Cc
    c_b_f: float                # the bottom plate B: Cs (X held by the loop) and B's own wiring
    r_on_in_ohm: float          # the input switches' on-resistance at the input common mode (DC)
    az_q_c: float               # rms charge noise at X when P1E opens (.noise)
    az_x_v: float               # rms noise voltage at X in auto-zero (.noise)
    amp_out_v: float            # rms noise at OUT in amplify (.noise)
    gm1_s: float                # one side of the input pair
    gm3_s: float                # the mirror's diode side
    c_miller_az_f: float        # Cc + Cc_AZ (auto-zero)
    # Gain 4 (GAIN high): the half of Cs that still samples, and the gain-4 connections' own noise readings
    cs_a_f: float               # Cs_a, the units on B (counted): gain 4's sampling capacitor
    c_b_a_f: float              # B alone in gain 4: Cs_a and B's own wiring
    r_on_a_ohm: float           # the input switches of B alone (half the units of gain 8's six)
    c_bb_f: float               # BB: Cs_b and BB's wiring (X held by the loop), for the kT/C estimate of BB
    az_q4_c: float              # rms charge noise at X when P1E opens, gain-4 auto-zero connection (.noise)
    amp_out4_v: float           # rms noise at OUT, gain-4 amplify connection (.noise)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ValueError("corner must be a name")
            elif field.name == "bank_f":
                if len(value) != CODE_MAX + 1:
                    raise ValueError(f"bank_f has {len(value)} codes, not {CODE_MAX + 1}")
                for code, c in enumerate(value):
                    _positive(f"bank_f[{code}]", c) if code else _finite("bank_f[0]", c)
            elif field.name == "levels":
                if len(value) < 2:
                    raise ValueError("levels needs at least two output levels")
                for out, off in value:
                    _finite("levels out_v", out)
                    _finite("levels offset_v", off)
            elif field.name in ("dq_c", "dq_ota_c", "out_chg_v", "dx_chg_v", "dy_chg_v", "dz_chg_v", "cxo_f",
                                "out_az_v", "vref_v", "fast_off_1", "fast_off_2", "b_start_dev_v", "z_start_dev_v",
                                "y_start_dev_v", "cxo2_f_per_v"):
                _finite(field.name, value)
            else:
                _positive(field.name, value)
        if not self.cs_a_f < self.cs_f:
            raise ValueError(f"Cs_a = {self.cs_a_f:.4g} F is not a part of Cs = {self.cs_f:.4g} F")

    def cs_active_f(self, mode=8):
        """The sampling capacitance of the mode: Cs (both halves) in gain 8, Cs_a in gain 4."""
        return self.cs_f if check_mode(mode) == 8 else self.cs_a_f

    def c_b_active_f(self, mode=8):
        """What the input source charges through the input switches in the mode (X held by the loop)."""
        return self.c_b_f if check_mode(mode) == 8 else self.c_b_a_f

    def r_on_active_ohm(self, mode=8):
        """The on-resistance of the input switches that connect the source in the mode."""
        return self.r_on_in_ohm if check_mode(mode) == 8 else self.r_on_a_ohm

    def az_q_active_c(self, mode=8):
        """The charge noise at X when P1E opens, read in the mode's own auto-zero connection."""
        return self.az_q_c if check_mode(mode) == 8 else self.az_q4_c

    def amp_out_active_v(self, mode=8):
        """The noise at OUT in the mode's own amplify connection."""
        return self.amp_out_v if check_mode(mode) == 8 else self.amp_out4_v

    def cf_f(self, code):
        """Cf(code) = Cf's own units + the bank's bridge at that code."""
        if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
            raise ValueError(f"trim code {code!r} is not an integer in 0..31")
        return self.cf_main_f + self.bank_f[code]

    def cxo_at_f(self, out_v):
        """C_XO as a secant from OUT_az to out_v: q(d) / d = cxo_f + cxo2_f_per_v d."""
        return self.cxo_f + self.cxo2_f_per_v * (_finite("out_v", out_v) - self.out_az_v)

    def fast_off_v(self, out_v):
        """What the OTA's input offset at output level out_v gains in the conversion beyond its static value:
        delta = fast_off_1 d + fast_off_2 d^2, d = out_v - OUT_az (zero at the auto-zero level)."""
        d = _finite("out_v", out_v) - self.out_az_v
        return self.fast_off_1 * d + self.fast_off_2 * d * d

    @property
    def conv_levels(self):
        """The OTA's input offset at each output level as the conversion reads it: static plus fast_off_v."""
        return tuple((out, off + self.fast_off_v(out)) for out, off in self.levels)

    @property
    def c_y_f(self):
        """All that hangs on the bank's node Y: Cb n Cu / C_Y is the bank at code n, so C_Y = Cb 16 Cu / bank(16)."""
        return self.c_unit_f * 16 * self.c_unit_f / self.bank_f[16]

    @property
    def tau_az_s(self):
        return 1 / (2 * math.pi * self.f_az_hz)

    @property
    def tau_amp_s(self):
        return 1 / (2 * math.pi * self.f_amp_hz)


@dataclasses.dataclass(frozen=True)
class Conversion:
    """One conversion by the model: OUT at VALID and the terms that make it (volts unless named)."""

    out_v: float
    out_final_v: float
    gain: float
    a0: float
    vos_v: float
    vos_charge_v: float
    vos_kick_v: float
    vos_y_v: float
    vos_level_v: float
    vos_held_v: float
    vos_az_v: float
    settle_v: float


def az_residual_v(p, mode=8):
    """vos_az = [C_X (X_az - X_0) + Cs dB_0 + Cf dZ_0 + Cb dY_0] / Cs: the charge that X held at the start of the
    charge window short of the settled auto-zero's, input-referred. X_0 is X then; dB_0, dZ_0, dY_0 are B, Z and
    Y off INP, VREF and VREF (Cf: Cf's own units; Cb: the bridge). Once the loop has settled only X's own
    residual is left (a few uV); a ringing loop leaves its other plates off too (fs_cold: B 57 uV).
    Cs is the mode's (Cs_a in gain 4): in gain 4 BB rests on VREF through the whole conversion and is taken to
    take no part; B's residual is read in gain 8, where each half has the same time constant as in gain 4."""
    cs = p.cs_active_f(mode)
    return (p.cx_f * (p.x_az_v - p.x_p1e_v) + cs * p.b_start_dev_v + p.cf_main_f * p.z_start_dev_v
            + p.c_unit_f * p.y_start_dev_v) / cs


def kick_charge_c(p):
    """dq_kick = dq_ota - C_XO(OUT_chg) (OUT_chg - OUT_az): the OTA input's charge into X over the phase change
    that is not C_XO's answer to OUT's own step in the transient."""
    return p.dq_ota_c - p.cxo_at_f(p.out_chg_v) * (p.out_chg_v - p.out_az_v)


STEP_MIN_V = 0.1   # a step of OUT smaller than this does not resolve C_XO to the needed 1 %


def two_step_quadratic(steps, what):
    """(a1, a2) of y(d) = a1 d + a2 d^2, d = OUT - OUT_az, from two amplify steps, one down and one up: each
    (d_start, d_end, dy) with dy = y(d_end) - y(d_start). Steps under STEP_MIN_V, both to the same side, or not
    two raise ValueError (what names the quantity)."""
    if len(steps) != 2:
        raise ValueError(f"{what} needs two amplify steps, one down and one up")
    rows = []
    for ds, de, dy in steps:
        ds, de, dy = _finite("d_start_v", ds), _finite("d_end_v", de), _finite(f"{what} step", dy)
        if not abs(de - ds) >= STEP_MIN_V:
            raise ValueError(f"an amplify step moved OUT by {(de - ds) * 1e3:.3g} mV, under {STEP_MIN_V:g} V: "
                             f"no {what} from it")
        rows.append((de - ds, de * de - ds * ds, dy))
    (a1, b1, r1), (a2, b2, r2) = rows
    if not a1 * a2 < 0:
        raise ValueError(f"the two amplify steps go the same way: no {what} from them")
    det = a1 * b2 - a2 * b1
    return (r1 * b2 - r2 * b1) / det, (a1 * r2 - a2 * r1) / det


def fast_offset_terms(levels, out_az_v, steps):
    """(fast_off_1, fast_off_2) from two amplify steps, one down and one up: each (out_start_v, out_end_v, dx_v),
    OUT at both ends of the window and how far X moved. The OTA holds X at VCM - v_off(OUT), so X moved by
    v_off(start) - v_off(end); beyond the static offsets (levels) that is delta(start) - delta(end), with
    delta = f1 d + f2 d^2, d = OUT - OUT_az. Two steps give f1 and f2 exactly. A positive delta is an offset that
    X must make up by sitting lower. Steps under STEP_MIN_V or both to the same side raise ValueError."""
    rows = []
    for start, end, dx in steps:
        start, end, dx = _finite("out_start_v", start), _finite("out_end_v", end), _finite("dx_v", dx)
        beyond = dx - (input_offset_v(levels, start) - input_offset_v(levels, end))
        rows.append((start - out_az_v, end - out_az_v, -beyond))
    return two_step_quadratic(rows, "the fast offset")


def step_cxo_terms(out_az_v, steps):
    """(C_XO, C_XO2) from the same two amplify steps: each (out_start_v, out_end_v, dq_ota_c), the charge that the
    OTA's input gave X (from X's balance) as OUT stepped, read t_amp after the step. The OTA's input charge is
    q(d) = C_XO d + C_XO2 d^2, d = OUT - OUT_az: C_XO is the held-bias coupling at the auto-zero level, C_XO2 how
    it changes with OUT's step (the up step reads 2.5 to 10 % less per volt than the down step)."""
    rows = [(_finite("out_start_v", s) - out_az_v, _finite("out_end_v", e) - out_az_v, q) for s, e, q in steps]
    return two_step_quadratic(rows, "C_XO")


def y_charge_c(p, code=16):
    """dq_y = C_Y dY - Cb dX - n(code) Cu dZ: the charge that the bank's node Y gained over the charge transient's
    window beyond what its capacitors to X and Z carried (the bit-0 units sit on VREF, which holds still); the
    transient runs at code 16."""
    return p.c_y_f * p.dy_chg_v - p.c_unit_f * p.dx_chg_v - 16 * p.c_unit_f * p.dz_chg_v


def convert(p, vin_v, code=16, r_source_ohm=None, iterations=8, mode=8):
    """OUT (V) at VALID for a differential input vin_v (V) at trim code code, in gain mode mode (8 or 4).

    The conversion as its equations. Auto-zero leaves on the summing node X the charge

        Q_az = Cs (X_az - INP) + Cf (X_az - VREF) + C_XO (X_az - OUT_az) + C_p X_az

    with the OTA in unity gain (X_az = OUT_az). P1E opens the X switch first, so that from then on X gains or loses
    charge only through the X switch and its dummy (net dq). In amplify, B takes INN and Z takes OUT:

        Q_amp = Cs (X' - INN) + Cf (X' - OUT) + C_XO (X' - OUT) + C_p X' = Q_az + dq

    where X' = X_ss - (OUT - OUT_az) / A0 is the level that the OTA's inverting input needs for OUT, X_ss the level
    that auto-zero was settling to (X_az, from the auto-zero connection's operating point; X at P1E = X_az + delta,
    delta the residual, as the charge transient shows it after a wake-up with the macro's timing), and C_XO the
    capacitance that X
    sees to OUT through the OTA at the conversion's time scale (below). With vin = INP - INN, u = OUT - VREF,
    C_X = Cs + Cf + C_XO + C_p (all that hangs on X at the sampling instant) and Cf_e = Cf(code) + C_XO(OUT):

        OUT = VREF + G (vin + vos)
        G   = (Cs / Cf_e) / (1 + 1 / (A0 beta)),       beta = Cf_e / C_X
        vos = vos_charge + vos_kick + vos_y + vos_level + vos_held + vos_az
            vos_charge = -dq / Cs                       the X switch's and its dummy's net charge
            vos_kick   = -dq_kick / Cs                  what the OTA's input gives back to X over the phase change
                                                        beyond C_XO's part: its held nodes kicked by the edges
            vos_level  = (OUT_az - VREF) C_X / (A0 Cs)  the OTA's input moves 1/A0 of OUT's step from OUT_az
            vos_held   = (OUT_az - VREF) C_XO(OUT) / Cs the charge C_XO takes as OUT steps from OUT_az
            vos_y      = -(Cb / C_Y) dq_y / Cs          the charge that Y's reset switch left on the bank's node Y
            vos_az     = [C_X (X_az - X_P1E) + Cs dB_0 + Cf dZ_0 + Cb dY_0] / Cs
                                                        what auto-zero had still to settle at P1E: X short of
                                                        X_az by delta, and B, Z, Y off their levels

    A0 is the OTA's gain between the auto-zero level and OUT as the conversion reads it: a secant through its
    input offset at each output level, the static offset (operating points, open loop) plus what the conversion
    adds to it, fast_off_v(OUT) = f1 d + f2 d^2 with d = OUT - OUT_az. In the conversion OUT drags the held VBNF
    (C_XO above), the tail and sink currents follow and the OTA's offset with them; at its operating points the
    bias holds VBNF. Two amplify steps in the charge transient, OUT down to ~VREF and up to ~1.2 V, read X's level
    t_amp after the step and give f1 and f2 (fast_offset_terms). So the equations are solved for OUT by
    iteration; the offset's change over the output range is the model's non-linearity. OUT is then read at VALID, t_amp after P2, less what the amplify loop has not settled:
    slewing at the OTA's tail current into Cc, then a single pole at the closed loop's -3 dB frequency; a source
    impedance adds the pole of the bottom plate B (R_source + R_on) C_B in each phase.

    C_XO: the OTA holds its own copy of the bias, VBNF, on a node that tracks the bias only through tens of MOhm.
    OUT drags VBNF through their coupling (a few % of OUT's movement), the tail current follows VBNF, the tail node
    moves, and the input pair's gate capacitance on X takes charge: X sees a negative capacitance of about 1 fF to
    OUT, which raises the gain by ~0.25 % and shifts the offset. C_XO is read as the conversion reads it: the
    amplify connection, the OTA holding OUT itself, its INN stepped so that OUT falls from X's level to about VREF,
    and a second time so that OUT rises to ~1.2 V; X's charge balance t_amp after each step gives the OTA input's
    charge q(d) = C_XO d + C_XO2 d^2, d = OUT - OUT_az (step_cxo_terms), and C_XO(OUT) = q(d) / d in every term
    below. Read with the OTA's input
    pinned and OUT forced by a source it comes out smaller (at sf_hot -1.31 fF at 500 kHz, -1.39 fF 490 ns after a
    step, against -1.52 fF with the OTA holding OUT): a forced OUT lets the first stage run off (N1 by -89 mV for
    OUT's -0.5 V, where the loop moves it by +26 mV), the pair's currents and so the tail answer differently, and
    one frequency times the hold's relaxation is not the step response. The phase edges kick the same held
    nodes: the
    charge transient reads the charge that X takes through the OTA's input between P1E and VALID (dq_ota, with OUT
    stepping to OUT_chg), and dq_kick = dq_ota - C_XO (OUT_chg - OUT_az) is what the edges left. dq_ota is
    taken from X's charge balance over that window, the charge that X's capacitors gained less the switches'
    (Cs (dX - dB) + Cf (dX - dZ) + Cb (dX - dY) + C_rest dX - dq): the integral of the OTA input's current, a train
    of ns spikes, moves by tens of aC with the simulator's time steps, the voltages do not. The bank's node
    Y is reset to VREF until P1E and then floats: the charge that its reset switch leaves on it, dq_y = C_Y dY -
    Cb dX - n(code) Cu dZ over the same window, moves X's balance through the bridge.

    Gain 4 (mode 4): Cs_b's bottom plate BB rests on VREF through the whole conversion, so its charge
    Cs_b (X - VREF) changes only with X and joins C_X's term: the equations hold with Cs replaced by Cs_a
    wherever Cs takes the input (G = Cs_a / Cf_e, every vos term over Cs_a), while C_X, beta, C_XO, A0 and the
    switches' charges on X are gain 8's (the X side of the circuit is the same). The charges come from the
    gain-8 charge transient: on the X side gain 4 differs only in that BB rests on VREF instead of switching (a
    gain-4 copy of the core in that transient was tried and not kept: doc/notes/model-gain4.md).

    r_source_ohm: the input source impedance of each input; None is the harness's 1 kOhm, which the amplify
    connection's -3 dB frequency already holds. Returns a Conversion."""
    vin = _finite("vin_v", vin_v)
    cx = p.cx_f
    cs = p.cs_active_f(mode)
    vos_charge = -p.dq_c / cs
    vos_kick = -kick_charge_c(p) / cs
    vos_y = -(p.c_unit_f / p.c_y_f) * y_charge_c(p, code) / cs
    vos_az = az_residual_v(p, mode)
    out = p.vref_v + (cs / p.cf_f(code)) * vin
    for _ in range(iterations):
        cxo = p.cxo_at_f(out)
        cf_e = p.cf_f(code) + cxo
        if not cf_e > 0:
            raise ValueError(f"the effective feedback capacitance {cf_e:.4g} F is not positive")
        vos_held = (p.out_az_v - p.vref_v) * cxo / cs
        a0 = secant_a0(p.conv_levels, p.out_az_v, out)
        gain = closed_loop_gain(cs, cf_e, cx, a0)
        vos_level = (p.out_az_v - p.vref_v) * cx / (a0 * cs)
        vos = vos_charge + vos_kick + vos_y + vos_level + vos_held + vos_az
        out = p.vref_v + gain * (vin + vos)
    # settling at VALID: the loop's step from OUT_az, and the input's part through B's pole in cascade
    t = p.t_amp_s
    step = out - p.out_az_v
    loop_part = slewed_residual_v(step, t, p.tau_amp_s, p.slew_v_per_s)
    settle = loop_part
    if r_source_ohm is not None:
        tau_b = tau_b_for_source_s(p, r_source_ohm, mode)
        signal = gain * vin
        # the input's share settles through B and the loop in cascade, instead of the loop alone
        settle += signal * (two_pole_residual(t, tau_b, p.tau_amp_s) - single_pole_residual(t, p.tau_amp_s))
        # B starts a conversion at INN (back-to-back conversions) and must reach INP within auto-zero
        settle += signal * single_pole_residual(auto_zero_time_s(p), tau_b)
    return Conversion(out_v=out - settle, out_final_v=out, gain=gain, a0=a0, vos_v=vos, vos_charge_v=vos_charge,
                      vos_kick_v=vos_kick, vos_y_v=vos_y, vos_level_v=vos_level, vos_held_v=vos_held,
                      vos_az_v=vos_az, settle_v=settle)


N_AZ_CYCLES = 8              # the sequencer's auto-zero cycles
T_CLOCK_S = 100e-9           # 10 MHz


def auto_zero_time_s(p):
    """Time that B has to reach INP in auto-zero: the sequencer's N_AZ cycles."""
    return N_AZ_CYCLES * T_CLOCK_S


def tau_b_for_source_s(p, r_source_ohm, mode=8):
    """B's time constant with a source of r_source_ohm: (R_source + R_on) C_B; the loop holds X, so B sees Cs.
    In gain 4 the source charges B alone (Cs_a and B's wiring) through B's own switches (half the units)."""
    return (_positive("r_source_ohm", r_source_ohm) + p.r_on_active_ohm(mode)) * p.c_b_active_f(mode)


def gain_at(p, code=16, r_source_ohm=None, vlo_v=0.010, vhi_v=0.090, mode=8):
    """The conversion slope (V/V) between vlo_v and vhi_v, as the trim procedure measures it, in mode mode."""
    lo = convert(p, vlo_v, code, r_source_ohm, mode=mode).out_v
    hi = convert(p, vhi_v, code, r_source_ohm, mode=mode).out_v
    return (hi - lo) / (vhi_v - vlo_v)


@dataclasses.dataclass(frozen=True)
class Noise:
    """Noise per sample, input-referred rms (uV), term by term; total_uv is the model's noise."""

    az_q_in_uv: float
    amp_in_uv: float
    ktc_y_in_uv: float
    total_uv: float
    az_x_uv: float
    az_in_uv: float
    ktc_inp_uv: float
    ktc_inn_uv: float
    plan_total_uv: float
    az_formula_uv: float
    ktc_bb_in_uv: float         # gain 4: sqrt(kT / C_BB) Cs_b / Cs_a, one sample of BB (an estimate, printed only);
                                # 0 in gain 8, where BB is half of B


def noise(p, gain, mode=8):
    """The noise terms for a conversion of gain gain in mode mode (8 or 4).

    Noise per sample (an estimate: ngspice has no periodic noise analysis, so each phase is frozen in its own
    connection and its .noise integrated). A conversion samples twice: P1E freezes the charge on X, and the ADC
    reads OUT in amplify. Between P1E and the ADC's sample X changes charge only through the X switch, so what
    auto-zero leaves is the charge noise at X when P1E opens: the current through the X switch over j 2 pi f,
    integrated, over Cs at the input (az_q_in). It holds the kT/C of the INP connection once: the INP source and
    the B switches move X and B together through Cs and leave no charge on X, which is why the noise bench's total_uv, which
    adds the noise voltage at X times C_X/Cs and then kT/Cs of INP again, counts that connection twice. The second
    sample is the amplify connection's noise at OUT over G (amp_in), which holds the INN connection's kT/C once;
    adding kT/Cs of INN again is its second double count. The bank's node Y is frozen at P1E too: its kT/C
    reaches the input through the bridge as sqrt(kT / C_Y) Cb / Cs (ktc_y_in). These three are independent, so

        noise = sqrt(az_q_in^2 + amp_in^2 + ktc_y_in^2)

    The auto-zero term is also given as the voltage at X (az_x) beside the textbook estimate for a Miller OTA in
    unity gain, 2 gamma (1 + gm3/gm1) kT / C_miller with C_miller = Cc + Cc_AZ (gamma = 2/3), which leaves out the
    bias's noise, the loop's peaking and the X switch.

    Gain 4 (mode 4): the charges at X refer to the input over Cs_a (G = Cs_a / Cf), so the same charge noise is
    twice the input voltage: az_q_in = az_q4 / Cs_a, amp_in = amp_out4 / G, ktc_y_in over Cs_a. az_q4 and
    amp_out4 are read in the gain-4 connections (BB on VREF through its NMOS unit, B's three units alone on INP
    or INN), so each holds what BB does at its sample. BB is on VREF in both phases and is sampled twice: its
    noise v_BB at P1E puts Cs_b v_BB on X (in az_q4: the charge comes through the X switch while the loop holds
    X), and its noise when the ADC reads moves OUT by (Cs_b / Cf) v_BB (in amp_out4); each is v_BB Cs_b / Cs_a =
    v_BB at the input, and the two are independent (BB's pole, ~100 MHz, against 500 ns between the samples).
    The model counts them there, once each, and nowhere else. ktc_bb_in is the passive estimate of one of them,
    sqrt(kT / C_BB) Cs_b / Cs_a with C_BB = Cs_b + BB's wiring, printed beside. The plan's sum (plan_total) in
    gain 4 uses kT/Cs_a for the INP and INN connections and gain 8's noise voltage at X (X's level in auto-zero
    is held by the same loop in both modes).
    """
    g = _positive("gain", gain)
    cs = p.cs_active_f(mode)
    az_q_in = p.az_q_active_c(mode) / cs
    amp_in = p.amp_out_active_v(mode) / g
    ktc_y_in = ktc_noise_v(p.c_y_f, p.temp_k) * p.c_unit_f / cs
    total = math.sqrt(az_q_in ** 2 + amp_in ** 2 + ktc_y_in ** 2)
    az_in = p.az_x_v * p.cx_f / cs
    ktc_s = ktc_noise_v(cs, p.temp_k)
    plan = math.sqrt(az_in ** 2 + amp_in ** 2 + 2 * ktc_s ** 2)
    formula = math.sqrt(2 * GAMMA_CHANNEL * (1 + p.gm3_s / p.gm1_s) * K_BOLTZMANN * p.temp_k / p.c_miller_az_f)
    ktc_bb = 0.0 if mode == 8 else ktc_noise_v(p.c_bb_f, p.temp_k) * (p.cs_f - p.cs_a_f) / p.cs_a_f
    uv = 1e6
    return Noise(az_q_in_uv=az_q_in * uv, amp_in_uv=amp_in * uv, ktc_y_in_uv=ktc_y_in * uv, total_uv=total * uv,
                 az_x_uv=p.az_x_v * uv, az_in_uv=az_in * uv, ktc_inp_uv=ktc_s * uv, ktc_inn_uv=ktc_s * uv,
                 plan_total_uv=plan * uv, az_formula_uv=formula * uv, ktc_bb_in_uv=ktc_bb * uv)


def worst(values, key=abs):
    """The value of the largest key (default: magnitude); the first on a tie. ValueError when empty."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def straight_line_error(xs, ys):
    """Residuals of ys from their least-squares straight line over xs (same units as ys)."""
    xs, ys = [_finite("x", x) for x in xs], [_finite("y", y) for y in ys]
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError("a straight-line fit needs at least three points, as many ys as xs")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("a straight-line fit needs two different xs")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return [y - (my + slope * (x - mx)) for x, y in zip(xs, ys)]


BANK_CODES = (1, 16, 31)     # codes at which the block runs measure the bank
BANK_LINEARITY = 0.005       # each measured code within 0.5 % of the straight line through zero


def bank_by_code(measured):
    """The bank's X-to-Z capacitance at every code from a few measured codes ({code: farad}). Every unit of the
    bank sits between Y and Z or Y and VREF whatever the code, so Y carries the same capacitance C_Y at each code
    and the bank is Cb Cu n / C_Y: a straight line through zero in the code n, fitted by least squares. A
    measured code off that line by more than BANK_LINEARITY raises ValueError."""
    if len(measured) < 2 or any(code <= 0 for code in measured):
        raise ValueError("the bank needs at least two measured codes above 0")
    values = {code: _positive(f"bank at code {code}", c) for code, c in measured.items()}
    per_code = sum(code * c for code, c in values.items()) / sum(code * code for code in values)
    for code, c in values.items():
        if abs(c / (per_code * code) - 1) > BANK_LINEARITY:
            raise ValueError(f"the bank at code {code} is {c:.4g} F, off the line {per_code:.4g} F per code")
    return tuple(per_code * code for code in range(CODE_MAX + 1))


# Figures of the block runs that make a Params, by the name each deck prints (rotaz.model_bench).
LEVELS_V = (0.35, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.25)


def level_name(level_v):
    return f"blk_off_{round(level_v * 1000):04d}mv"


def params_from_figures(corner, blk, chg, t_valid_after_ph_s, vref_v=0.4):
    """Params from the figures (dicts name -> float) of the block deck (blk) and the charge transient (chg).
    Levels near 0.9 V (X, OUT in auto-zero) come as their deviation from 0.9 V, OUT in the transient as its
    deviation from VREF, so that ngspice's six printed digits resolve them to well under a microvolt.
    A missing figure, or one that is not a finite number, raises ValueError: a model with a silent zero in it
    would agree with anything."""

    def need(source, name):
        if name not in source:
            raise ValueError(f"the block runs printed no {name}")
        return _finite(name, source[name])

    c_unit = need(blk, "blk_c_unit_f")
    bank = bank_by_code({code: need(blk, f"blk_bank_{code:02d}_f") for code in BANK_CODES})
    cx = need(blk, "blk_cx_f")
    cs = sampling_capacitance_f(need(blk, "blk_n_cs_units"), c_unit, cx / need(blk, "blk_cx_over_cs"))
    cf_main = need(blk, "blk_n_cf_units") * c_unit
    # gain 4: the units on B (Cs_a); B's and BB's wiring; B's input switches against both halves' (blk_r_on_in_ohm
    # is the on-resistance of all the INP switches of gain 8, B's and BB's together)
    cs_a = need(blk, "blk_n_cs_a_units") * c_unit
    c_b_wire, c_bb_wire = need(blk, "blk_c_b_wire_f"), need(blk, "blk_c_bb_wire_f")
    r_on = need(blk, "blk_r_on_in_ohm")
    r_on_a = r_on * need(blk, "blk_n_in_sw_units") / _positive("blk_n_in_sw_a_units", need(blk, "blk_n_in_sw_a_units"))
    levels = tuple((lv, need(blk, level_name(lv))) for lv in LEVELS_V)
    out_az = 0.9 + need(blk, "blk_out_az_dev_v")
    x_steps, q_steps = [], []
    for way in ("down", "up"):
        start = vref_v + need(chg, f"chg_{way}_out_start_dev_v")
        end = start + need(chg, f"chg_{way}_dout_v")
        x_steps.append((start, end, need(chg, f"chg_{way}_dx_v")))
        q_steps.append((start, end, ota_charge_from_balance(
            cs, cx, cf_main, c_unit, need(chg, f"chg_{way}_dq_sw_c"), need(chg, f"chg_{way}_dx_v"),
            need(chg, f"chg_{way}_db_v"), need(chg, f"chg_{way}_dy_v"), need(chg, f"chg_{way}_dz_v"))))
    fast_1, fast_2 = fast_offset_terms(levels, out_az, x_steps)
    cxo, cxo2 = step_cxo_terms(out_az, q_steps)
    i_tail = need(blk, "blk_i_tail_a")
    cc = need(blk, "blk_cc_f")
    t_amp = _positive("t_valid_after_ph_s", t_valid_after_ph_s) - need(chg, "chg_ph_to_p2_s")
    return Params(
        corner=corner, temp_k=need(blk, "blk_temp_k"), vref_v=vref_v, c_unit_f=c_unit, cs_f=cs, cx_f=cx,
        cf_main_f=cf_main, bank_f=bank, cxo_f=cxo, cxo2_f_per_v=cxo2,
        levels=levels, fast_off_1=fast_1, fast_off_2=fast_2, out_az_v=out_az, dq_c=need(chg, "chg_dq_c"),
        dq_ota_c=ota_charge_from_balance(cs, cx, cf_main, c_unit, need(chg, "chg_dq_c"),
                                         need(chg, "chg_dx_v"), need(chg, "chg_db_v"), need(chg, "chg_dy_v"),
                                         need(chg, "chg_dz_v")),
        out_chg_v=vref_v + need(chg, "chg_out_read_dev_v"), dx_chg_v=need(chg, "chg_dx_v"),
        dy_chg_v=need(chg, "chg_dy_v"), dz_chg_v=need(chg, "chg_dz_v"), x_az_v=0.9 + need(blk, "blk_x_az_dev_v"),
        x_p1e_v=0.9 + need(chg, "chg_x_start_dev_v"), b_start_dev_v=need(chg, "chg_b_start_dev_v"),
        z_start_dev_v=need(chg, "chg_z_start_dev_v"), y_start_dev_v=need(chg, "chg_y_start_dev_v"),
        f_az_hz=need(blk, "blk_f_az_hz"),
        f_amp_hz=need(blk, "blk_f_amp_hz"), t_amp_s=t_amp, slew_v_per_s=abs(i_tail) / cc,
        c_b_f=cs + c_b_wire + c_bb_wire, r_on_in_ohm=r_on,
        az_q_c=need(blk, "blk_az_q_c"), az_x_v=need(blk, "blk_az_x_v"),
        amp_out_v=need(blk, "blk_amp_out_v"), gm1_s=need(blk, "blk_gm1_s"), gm3_s=need(blk, "blk_gm3_s"),
        c_miller_az_f=cc + need(blk, "blk_ccaz_f"),
        cs_a_f=cs_a, c_b_a_f=cs_a + c_b_wire, r_on_a_ohm=r_on_a, c_bb_f=cs - cs_a + c_bb_wire,
        az_q4_c=need(blk, "blk_az_q4_c"), amp_out4_v=need(blk, "blk_amp_out4_v"))


CS_AC_AGREEMENT = 1e-3   # Cs read at the sampling instant (AC) against its counted units: beyond it, a warning


def sampling_capacitance_f(n_units, c_unit_f, cs_ac_f):
    """Cs = n_units x Cu: X and B meet only through Cs's MIM units, which are linear. The AC reading of the
    sampling instant, C_X over v(X) / v(B), is not the value: the OTA's in-phase answer at 100 kHz biases its
    magnitude (0.025 % low at sf_hot, 0.1 mV at OUT for 50 mV). Its deviation (cs_ac_deviation) is printed
    beside the model's figures; off the units by more than CS_AC_AGREEMENT it means capacitance between X and B
    that the model does not know, or an auto-zero connection whose loop answers at 100 kHz (with Cc_AZ left out
    it read 0.76 % low at tt), and then the model's agreement with the transistors (err_mv) judges it."""
    cs = _positive("n_units", n_units) * _positive("c_unit_f", c_unit_f)
    _positive("cs_ac_f", cs_ac_f)
    return cs


def cs_ac_deviation(n_units, c_unit_f, cs_ac_f):
    """The AC reading of Cs at the sampling instant over its counted units, less 1."""
    return _positive("cs_ac_f", cs_ac_f) / (_positive("n_units", n_units) * _positive("c_unit_f", c_unit_f)) - 1


RHO_LONG = 0.999   # a high-pass this close to its full value at f_lo has a corner far below it


def ota_charge_from_balance(cs_f, cx_f, cf_main_f, cb_f, dq_c, dx_v, db_v, dy_v, dz_v):
    """The charge (C) that the OTA's input gave X over the charge transient's window: what X's capacitors gained,
    Cs (dX - dB) + Cf (dX - dZ) + Cb (dX - dY) + (C_X - Cs - Cf - Cb) dX, less what the switches on X delivered
    (dq). X conducts through nothing else. In gain 8 B and BB move together: Cs is both halves, dB is B's."""
    c_rest = cx_f - cs_f - cf_main_f - cb_f
    gained = cs_f * (dx_v - db_v) + cf_main_f * (dx_v - dz_v) + cb_f * (dx_v - dy_v) + c_rest * dx_v
    return gained - dq_c


def hold_time_constant_s(c_lo, c_hi, f_lo_hz):
    """The hold's time constant, printed by the bench beside C_XO read with the OTA's input pinned and its output
    forced (AC); no equation of the conversion uses either since the step reading (step_cxo_terms) replaced them.
    Time constant of a first-order high-pass from its value c_lo at f_lo_hz and c_hi far above its corner
    (each less what passes at DC): c_lo / c_hi = x^2 / (1 + x^2) for the in-phase part, x = 2 pi f tau. A ratio
    from RHO_LONG up to 1.02 (numerical spread around 1) gives the time constant of RHO_LONG: so long that the
    node relaxes by under 0.2 % in a conversion at f_lo = 10 kHz."""
    rho = _finite("c_lo", c_lo) / _finite("c_hi", c_hi)
    if not 0 < rho <= 1.02:
        raise ValueError(f"C_XO at the low frequency is {rho:.4g} of its high-frequency value: no high-pass corner")
    rho = min(rho, RHO_LONG)
    x = math.sqrt(rho / (1 - rho))
    return x / (2 * math.pi * _positive("f_lo_hz", f_lo_hz))
