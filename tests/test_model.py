"""Tests of the conversion model (rotaz.model) and of the model bench's parts that need no ngspice."""

import dataclasses
import math
from pathlib import Path

import pytest

from rotaz import model
from rotaz import model_bench as mb
from rotaz.measure import read_figures
from rotaz.trim_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CU = 34.4e-15


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any femtofarad or
    femtocoulomb figure whatever its value."""
    return pytest.approx(expected, rel=rel, abs=abs)


def params(**changes):
    """A corner whose answers are known: Cs = 100 Cu, Cf(16) = 12.5 Cu (gain 8), a very large A0, no charge,
    no held-bias coupling, no auto-zero residual."""
    per_code = CU / 32
    base = dict(
        corner="test", temp_k=300.0, vref_v=0.4, c_unit_f=CU, cs_f=100 * CU, cx_f=116 * CU, cf_main_f=12 * CU,
        bank_f=tuple(per_code * n for n in range(32)), cxo_f=0.0, cxo2_f_per_v=0.0,
        levels=((0.35, -0.55e-9), (1.25, 0.35e-9)), fast_off_1=0.0, fast_off_2=0.0, out_az_v=0.9, dq_c=0.0, dq_ota_c=0.0, out_chg_v=0.4, dx_chg_v=0.0, dy_chg_v=0.0, dz_chg_v=0.0,
        x_az_v=0.9, x_p1e_v=0.9, b_start_dev_v=0.0, z_start_dev_v=0.0, y_start_dev_v=0.0,
        f_az_hz=5e6, f_amp_hz=5e6, t_amp_s=495e-9, slew_v_per_s=20e6, c_b_f=101 * CU, r_on_in_ohm=300.0,
        az_q_c=300e-18, az_x_v=100e-6, amp_out_v=400e-6, gm1_s=360e-6, gm3_s=140e-6, c_miller_az_f=11.5e-12,
        cs_a_f=50 * CU, c_b_a_f=50.5 * CU, r_on_a_ohm=600.0, c_bb_f=51 * CU, az_q4_c=330e-18, amp_out4_v=420e-6)
    base.update(changes)
    return model.Params(**base)


def test_ktc_of_1pf_at_300k_is_64_4_uv():
    assert model.ktc_noise_v(1e-12, 300.0) * 1e6 == approx(64.36, abs=0.01)
    assert model.ktc_noise_v(4e-12, 300.0) * 1e6 == approx(64.36 / 2, abs=0.01)   # a factor of 2 shows


def test_single_pole_settling_residual():
    assert model.single_pole_residual(5e-9, 1e-9) == approx(math.exp(-5), rel=1e-12)
    assert model.single_pole_residual(0.0, 1e-9) == 1.0
    # two equal poles in cascade: (1 + t/tau) exp(-t/tau); far apart, the slower one alone
    assert model.two_pole_residual(5e-9, 1e-9, 1e-9) == approx(6 * math.exp(-5), rel=1e-9)
    assert model.two_pole_residual(50e-9, 10e-9, 1e-12) == approx(math.exp(-5), rel=1e-3)
    assert model.two_pole_residual(50e-9, 1e-12, 10e-9) == approx(math.exp(-5), rel=1e-3)


def test_slewing_then_linear():
    # 1 V step, 10 V/us, tau 10 ns: linear below 0.1 V; slews 90 ns, then 0.1 V exp(-(t - 90 ns) / 10 ns)
    r = model.slewed_residual_v(1.0, 140e-9, 10e-9, 10e6)
    assert r == approx(0.1 * math.exp(-5), rel=1e-9)
    assert model.slewed_residual_v(-1.0, 140e-9, 10e-9, 10e6) == approx(-r)
    assert model.slewed_residual_v(1.0, 50e-9, 10e-9, 10e6) == approx(0.5)     # still slewing
    assert model.slewed_residual_v(0.05, 50e-9, 10e-9, 10e6) == approx(0.05 * math.exp(-5))


def test_gain_with_known_a0_and_beta():
    # Cs/Cf = 8, beta = Cf/C_X = 0.1, A0 = 1000: G = 8 / (1 + 1/100)
    assert model.closed_loop_gain(8e-12, 1e-12, 10e-12, 1000.0) == approx(8 / 1.01, rel=1e-12)
    assert model.closed_loop_gain(8e-12, 1e-12, 10e-12, 1e12) == approx(8.0, rel=1e-9)


def test_secant_a0_from_input_offsets():
    levels = ((0.4, -20e-6), (0.9, 0.0), (1.2, 10e-6))
    assert model.secant_a0(levels, 0.9, 0.4) == approx(0.5 / 20e-6)
    assert model.secant_a0(levels, 0.9, 1.2) == approx(0.3 / 10e-6)
    assert model.input_offset_v(levels, 0.65) == approx(-10e-6)
    assert model.input_offset_v(levels, 1.3) == approx(10e-6 + 0.1 * 10e-6 / 0.3)   # beyond the end


def test_conversion_ideal_and_each_offset_term_with_its_sign():
    p = params()
    c = model.convert(p, 0.050)
    assert c.gain == approx(8.0, rel=1e-6)
    assert c.out_final_v == approx(0.8, abs=1e-6)
    # +1 fC into X lowers OUT by 1 fC / Cf(16)
    q = model.convert(params(dq_c=1e-15), 0.050)
    assert q.out_final_v - c.out_final_v == approx(-1e-15 / (12.5 * CU), rel=1e-5)
    assert q.vos_charge_v == approx(-1e-15 / (100 * CU))
    # a negative capacitance from X to OUT (held bias) raises the gain and shifts the offset by C_XO (OUT_az - VREF) / Cs
    h = model.convert(params(cxo_f=-1e-15), 0.050)
    assert h.gain == approx(100 / (12.5 - 1e-15 / CU), rel=1e-6)
    assert h.vos_held_v == approx(-1e-15 * 0.5 / (100 * CU))
    # X still 5 uV short of its settled level at P1E: the residual makes OUT higher by C_X / Cs of it at the input
    a = model.convert(params(x_p1e_v=0.9 - 5e-6), 0.050)
    assert a.vos_az_v == approx(116 / 100 * 5e-6)
    # B still 57 uV above INP as P1E opens (a ringing loop): Cs held 57 uV less, which reads as +57 uV at the input;
    # Z 10 uV above VREF: Cf / Cs of it; Y 10 uV above VREF: Cb / Cs of it
    b = model.convert(params(b_start_dev_v=57e-6), 0.050)
    assert b.vos_az_v == approx(57e-6, rel=1e-9)
    z = model.convert(params(z_start_dev_v=10e-6, y_start_dev_v=10e-6), 0.050)
    assert z.vos_az_v == approx((12 + 1) / 100 * 10e-6, rel=1e-9)
    assert model.convert(params(b_start_dev_v=-57e-6), 0.050).vos_az_v == approx(-57e-6, rel=1e-9)
    # Y's reset left -0.33 fC on Y (Y 0.3 mV lower than its capacitors carry): OUT higher by Cb / C_Y of it over Cf
    c_y = 32 * CU
    y = model.convert(params(dy_chg_v=-0.33e-15 / c_y), 0.050)
    assert model.y_charge_c(params(dy_chg_v=-0.33e-15 / c_y)) == approx(-0.33e-15)
    assert y.vos_y_v == approx(CU / c_y * 0.33e-15 / (100 * CU))
    # Y following Z through the bridge carries no charge of its own
    assert model.y_charge_c(params(dz_chg_v=-1e-3, dy_chg_v=-1e-3 * 16 / 32)) == approx(0, abs=1e-24)


def test_level_shift_follows_a0():
    # A0 = 0.9 V / 0.9 nV = 1e9: small; A0 = 1e4: vos_level = 0.5 V / 1e4 x C_X / Cs
    p = params(levels=((0.35, -0.55e-4), (1.25, 0.35e-4)))
    c = model.convert(p, 0.0)
    assert c.a0 == approx(1e4, rel=1e-6)
    assert c.vos_level_v == approx(0.5 / 1e4 * 1.16, rel=1e-3)


def test_noise_sum_counts_each_sample_once():
    p = params()
    n = model.noise(p, 8.0)
    assert n.az_q_in_uv == approx(300e-18 / (100 * CU) * 1e6)
    assert n.amp_in_uv == approx(50.0)
    c_y = 32 * CU                       # bank(16) = 16 Cu Cb / C_Y with Cb = Cu
    assert n.ktc_y_in_uv == approx(model.ktc_noise_v(c_y, 300.0) * CU / (100 * CU) * 1e6, rel=1e-9)
    assert n.total_uv == approx(math.sqrt(n.az_q_in_uv ** 2 + n.amp_in_uv ** 2 + n.ktc_y_in_uv ** 2))
    # the noise bench's total_uv adds the voltage at X and kT/Cs of both connections on top
    assert n.plan_total_uv == approx(math.sqrt((100 * 1.16) ** 2 + 50 ** 2 + 2 * n.ktc_inp_uv ** 2))
    assert n.az_formula_uv == approx(
        math.sqrt(2 * 2 / 3 * (1 + 140 / 360) * 1.380649e-23 * 300 / 11.5e-12) * 1e6)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.3, 0.1, 0.2], -0.3),
                                               ([0.2, 0.1, -0.3], -0.3), ([0.3, -0.3], 0.3), ([-0.3, 0.3], -0.3)])
def test_worst_in_both_orders(values, expected):
    assert model.worst(values) == expected


def test_worst_refuses_nothing():
    with pytest.raises(ValueError):
        model.worst([])


def test_straight_line_error():
    xs = [0.0, 0.5, 1.0]
    assert model.straight_line_error(xs, [1.0, 2.0, 3.0]) == approx([0, 0, 0], abs=1e-12)
    assert model.straight_line_error(xs, [0.0, 0.0, 1.0]) == approx([1 / 6, -1 / 3, 1 / 6])


def test_hold_time_constant_known():
    # a first-order high-pass at x = 2 pi f tau = 2 keeps 4/5 of its in-phase value
    assert model.hold_time_constant_s(0.8, 1.0, 30e3) == approx(2 / (2 * math.pi * 30e3))
    with pytest.raises(ValueError):
        model.hold_time_constant_s(1.1, 1.0, 30e3)
    with pytest.raises(ValueError):
        model.hold_time_constant_s(-0.1, 1.0, 30e3)
    # no visible relaxation at f_lo: the long bound
    assert model.hold_time_constant_s(1.005, 1.0, 1e4) == approx(math.sqrt(999) / (2 * math.pi * 1e4))


def test_bank_straight_line_and_a_code_off_it():
    bank = model.bank_by_code({1: 1e-15, 16: 16e-15, 31: 31e-15})
    assert bank[0] == 0 and bank[16] == approx(16e-15) and len(bank) == 32
    with pytest.raises(ValueError):
        model.bank_by_code({1: 1e-15, 16: 17e-15, 31: 31e-15})


def _figures():
    blk = {name: 1.0 for name in mb.block_names()}
    blk.update({f"blk_bank_{c:02d}_f": c * 1e-15 for c in model.BANK_CODES})
    blk.update({model.level_name(lv): (lv - 0.9) * 1e-4 for lv in model.LEVELS_V})
    blk.update(blk_cxo_hi_f=-1e-15, blk_cxo_lo_f=-0.8e-15, blk_cx_over_cs=1.17, blk_cx_f=4e-12, blk_out_az_dev_v=0.0, blk_x_az_dev_v=3e-6,
               blk_n_cf_units=12.0, blk_n_cs_units=100.0, blk_c_unit_f=4e-12 / 1.17 / 100, blk_c_b_wire_f=35e-15,
               blk_n_cs_a_units=50.0, blk_c_bb_wire_f=35e-15, blk_n_in_sw_units=6.0, blk_n_in_sw_a_units=3.0,
               blk_f_cxo_hi_hz=5e5, blk_f_cxo_lo_hz=1e4, blk_cxo_dc_f=0.1e-15, blk_f_cxo_dc_hz=10.0)
    chg = {"chg_dq_c": 1e-15, "chg_dq_ota_int_c": -0.5e-15, "chg_out_read_dev_v": -1.7e-3, "chg_db_v": 0.0, "chg_dx_v": 16e-6, "chg_dy_v": -1e-3,
           "chg_dz_v": -1.7e-3, "chg_dxdt_v_per_s": 10.0, "chg_x_p1e_dev_v": -2.1e-6, "chg_ph_to_p2_s": 3e-9,
           "chg_x_start_dev_v": -2e-6, "chg_b_start_dev_v": 0.0, "chg_z_start_dev_v": 0.0, "chg_y_start_dev_v": 0.0,
           # the amplify connection stepped down: only Z (= OUT) moves, by -0.5 V; the switches gave X 0.2 fC; X
           # moves by the static offsets' difference (levels 1e-4 per volt) and nothing beyond; likewise up by 0.3 V
           "chg_down_dq_sw_c": 0.2e-15, "chg_down_dq_ota_int_c": 0.7e-15, "chg_down_dx_v": 0.5e-4, "chg_down_db_v": 0.0,
           "chg_down_dy_v": 0.0, "chg_down_dz_v": -0.5, "chg_down_dout_v": -0.5, "chg_down_out_start_dev_v": 0.5,
           "chg_up_dq_sw_c": 0.2e-15, "chg_up_dq_ota_int_c": -0.4e-15, "chg_up_dx_v": -0.3e-4, "chg_up_db_v": 0.0,
           "chg_up_dy_v": 0.0, "chg_up_dz_v": 0.3, "chg_up_dout_v": 0.3, "chg_up_out_start_dev_v": 0.5}
    return blk, chg


def test_params_from_complete_figures():
    blk, chg = _figures()
    p = model.params_from_figures("tt", blk, chg, 500e-9)
    assert p.t_amp_s == approx(497e-9)
    assert p.cs_f == approx(4e-12 / 1.17)
    cu = 4e-12 / 1.17 / 100
    assert p.cf_f(16) == approx(12 * cu + 16e-15)
    # C_XO from the steps: down, X's capacitors gained Cf 0.5 V (only Z moved) and C_X 50 uV, less the switches'
    # 0.2 fC, over -0.5 V; up, -Cf 0.3 V - C_X 30 uV - 0.2 fC over +0.3 V
    q_down = 12 * cu * 0.5 + 4e-12 * 0.5e-4 - 0.2e-15
    q_up = -12 * cu * 0.3 - 4e-12 * 0.3e-4 - 0.2e-15
    c1, c2 = model.two_step_quadratic([(0.0, -0.5, q_down), (0.0, 0.3, q_up)], "C_XO")
    assert (p.cxo_f, p.cxo2_f_per_v) == approx((c1, c2), rel=1e-9)
    assert p.cxo_at_f(0.4) == approx(q_down / -0.5, rel=1e-9)
    assert p.fast_off_1 == approx(0.0, abs=1e-12) and p.fast_off_2 == approx(0.0, abs=1e-12)
    assert p.x_p1e_v - p.x_az_v == approx(-5e-6, abs=1e-12)
    assert p.out_chg_v == approx(0.4 - 1.7e-3)


@pytest.mark.parametrize("drop", ["blk_cx_f", "blk_az_q_c", "blk_bank_16_f", model.level_name(0.9)])
def test_missing_figure_fails(drop):
    blk, chg = _figures()
    del blk[drop]
    with pytest.raises(ValueError, match=drop):
        model.params_from_figures("tt", blk, chg, 500e-9)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "garbled"])
def test_garbled_figure_fails(bad):
    blk, chg = _figures()
    chg["chg_dq_c"] = bad
    with pytest.raises(ValueError):
        model.params_from_figures("tt", blk, chg, 500e-9)


def test_a_log_without_a_line_or_with_nan_fails():
    log = "blk_cx_f = 4.05e-12\nblk_az_q_c = nan\n"
    with pytest.raises(ValueError):
        read_figures(log, expect=["blk_cx_f"])                    # the nan line
    with pytest.raises(ValueError, match="missing"):
        read_figures("blk_cx_f = 4.05e-12\n", expect=["blk_cx_f", "blk_az_q_c"])


@pytest.mark.parametrize("field, value", [("cs_f", 0.0), ("cs_f", -1e-12), ("temp_k", math.nan),
                                          ("bank_f", (1e-15,) * 31), ("levels", ((0.9, 0.0),))])
def test_params_refuse_nonsense(field, value):
    with pytest.raises(ValueError):
        params(**{field: value})


def test_code_outside_the_bank_fails():
    with pytest.raises(ValueError):
        model.convert(params(), 0.05, code=32)


def test_source_impedance_lowers_the_gain_and_more_for_more():
    p = params()
    g1 = model.gain_at(p, r_source_ohm=1e3)
    g2 = model.gain_at(p, r_source_ohm=30e3)
    g3 = model.gain_at(p, r_source_ohm=100e3)
    assert g1 > g2 > g3


def test_derive_core_from_the_committed_core():
    derived, info = mb.derive_core((ROOT / "spice" / "rotaz_core.spice").read_text())
    assert info["x_switch_units"] == 4 and info["dummy_units"] == 2
    assert info["cs_units"] == 100 and info["cf_units"] == 12
    assert info["cs_a_units"] == 50 and info["cs_b_units"] == 50
    assert info["c_b_wire_f"] == approx(35e-15) and info["c_bb_wire_f"] == approx(35e-15)
    assert info["in_sw_units"] == 6 and info["in_sw_a_units"] == 3 and info["bb_hold"] == 1
    assert derived.count("rotaz_phase") == 1                   # only in the edge variant
    assert "OUT XS P1E" in derived and "XD XD P2" in derived and "XH VCM PD" in derived
    assert info["other_switches_on_x"] == 1 and info["ota"] == 1
    # the held variant: P1E, P1, P2, P1B, P2B are ports after the core's own (G4 among them)
    assert (".subckt rotaz_core_s VDDA VSSA INP INN VCM VREF OUT BIAS_EN PH G4 T0 T1 T2 T3 T4 P1E P1 P2 P1B P2B QX X"
            in derived)


@pytest.mark.parametrize("old, new", [
    ("xph PH VDDA VSSA P1E P1 P2 G4 P1B P2B rotaz_phase", "xph PH VDDA VSSA P1E P1 P2 G4 P1B P1B rotaz_phase"),
    ("xspb0 INP BB P1B", "xspb0 INP BB P1"),                    # a BB switch on gain 8's phase
    ("xmbb BB G4 VREF", "xmbb BB G4 VCM"),                      # BB held on VCM (design review R17)
    ("xcs5 X BB rotaz_cs10", "xcs5 X Q rotaz_cs10"),            # a Cs block off both halves
    ("xsp2 INP B P1 VDDA VSSA rotaz_tg", "* xsp2 left out"),    # B with two INP units: not the parts deck's six
    ("PH G4 T0 T1 T2 T3 T4", "PH T0 T1 T2 T3 T4 G4"),           # the ports in another order
])
def test_derive_core_refuses_a_core_off_the_gain4_connection(old, new):
    text = (ROOT / "spice" / "rotaz_core.spice").read_text()
    assert old in text
    with pytest.raises(BenchError):
        mb.derive_core(text.replace(old, new))


def test_derive_core_refuses_an_unsensed_device_on_x():
    text = (ROOT / "spice" / "rotaz_core.spice").read_text().replace(
        "cwx X VSSA 40f", "cwx X VSSA 40f\nrleak X VSSA 1G")
    with pytest.raises(BenchError, match="does not sense"):
        mb.derive_core(text)


def test_derive_core_refuses_a_core_without_its_x_switch():
    text = (ROOT / "spice" / "rotaz_core.spice").read_text().replace("xsx0 OUT X P1E", "xsx0 OUT Q P1E")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xsx"))
    with pytest.raises(BenchError):
        mb.derive_core(text)


OTA = """.subckt rotaz_ota VDDA VSSA INP INN OUT VBN EN AZ
X0 d2 INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X1 d1 INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X2 nm nm VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=4
X3 tail vbnf VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2
X4 tail tail tail VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X5 nc OUT sky130_fd_pr__cap_mim_m3_1 l=24.3 w=24.3
X6 na OUT sky130_fd_pr__cap_mim_m3_1 l=20.6 w=20.6
.ends
"""


def test_ota_devices_by_their_nets():
    found = mb.ota_devices(OTA)
    assert found["pair"] == [("x0", "sky130_fd_pr__nfet_01v8_lvt")]
    assert found["mirror"] == [("x2", "sky130_fd_pr__pfet_01v8_lvt")]
    assert found["tail"] == [("x3", "sky130_fd_pr__nfet_01v8")]
    assert found["cc"] == [(24.3, 24.3)] and found["ccaz"] == [(20.6, 20.6)]


def test_ota_devices_missing_a_part_fails():
    with pytest.raises(BenchError):
        mb.ota_devices(OTA.replace("X6 na OUT", "X6 nq OUT"))


def test_params_survive_their_json():
    p = params()
    assert mb.params_from_json(mb.params_json(p)) == p


def test_kick_is_what_the_otas_input_gave_beyond_cxo():
    # the transient's OTA charge is C_XO's own answer to OUT's step (0.9 V to 0.4 V): nothing left for the edges
    p = params(cxo_f=-1e-15, dq_ota_c=-1e-15 * (0.4 - 0.9), out_chg_v=0.4)
    assert model.kick_charge_c(p) == approx(0.0, abs=1e-20)
    q = params(cxo_f=-1e-15, dq_ota_c=0.5e-15 + 0.2e-15, out_chg_v=0.4)
    assert model.kick_charge_c(q) == approx(0.2e-15)
    assert model.convert(q, 0.05).vos_kick_v == approx(-0.2e-15 / (100 * CU), rel=1e-5)


def test_ota_charge_from_balance():
    # only Z moves, by -1 mV, on Cf = 0.4 pF: X's capacitors gained 0.4 fC; the switches gave 0.1 fC of it
    assert model.ota_charge_from_balance(3e-12, 4e-12, 0.4e-12, 0.03e-12, 0.1e-15, 0.0, 0.0, 0.0, -1e-3) == \
        approx(0.3e-15)
    # X, B, Y and Z all move together by 1 mV: only the capacitance to ground gains charge
    assert model.ota_charge_from_balance(3e-12, 4e-12, 0.4e-12, 0.03e-12, 0.0, 1e-3, 1e-3, 1e-3, 1e-3) == \
        approx((4e-12 - 3e-12 - 0.4e-12 - 0.03e-12) * 1e-3)


def test_cxo_from_the_two_amplify_steps():
    # q(d) = C_XO d + C_XO2 d^2 with C_XO = -1.5 fF, C_XO2 = +0.05 fF/V: the down step (OUT 0.9 to 0.4 V) gave X
    # q(-0.5) = +0.7625 fC, the up step (0.9 to 1.2 V) q(+0.3) = -0.4455 fC
    q = lambda d: -1.5e-15 * d + 0.05e-15 * d * d
    got = model.step_cxo_terms(0.9, [(0.9, 0.4, q(-0.5)), (0.9, 1.2, q(0.3))])
    assert got == approx((-1.5e-15, 0.05e-15), rel=1e-9)
    # the secants: 1.525 fF per volt down, 1.485 fF up
    p = params(cxo_f=got[0], cxo2_f_per_v=got[1])
    assert p.cxo_at_f(0.4) == approx(-1.525e-15) and p.cxo_at_f(1.2) == approx(-1.485e-15)
    # a step starting off OUT_az counts from where it started
    assert model.step_cxo_terms(0.9, [(0.91, 0.4, q(-0.5) - q(0.01)), (0.9, 1.2, q(0.3))]) == \
        approx((-1.5e-15, 0.05e-15), rel=1e-9)
    # a swapped sign on one step shows
    assert model.step_cxo_terms(0.9, [(0.9, 0.4, -q(-0.5)), (0.9, 1.2, q(0.3))])[0] != approx(-1.5e-15)
    with pytest.raises(ValueError):
        model.step_cxo_terms(0.9, [(0.9, 0.88, q(-0.02)), (0.9, 1.2, q(0.3))])         # a step that did not happen
    with pytest.raises(ValueError):
        model.step_cxo_terms(0.9, [(0.9, 0.4, q(-0.5)), (0.9, 0.5, q(-0.4))])          # both down
    for bad in (math.nan, "garbled", None):
        with pytest.raises(ValueError):
            model.step_cxo_terms(0.9, [(0.9, 0.4, bad), (0.9, 1.2, q(0.3))])


def test_cxo_from_the_step_sets_the_gain():
    # C_XO -1.5 fF on Cf(16) = 12.5 Cu: G = 100 / (12.5 - 1.5 fF / Cu); twice C_XO moves the gain twice as far
    p = model.params_from_figures("tt", *_figures(), 500e-9)
    g1 = model.convert(dataclasses.replace(p, cxo_f=-1.5e-15), 0.05).gain
    g2 = model.convert(dataclasses.replace(p, cxo_f=-3.0e-15), 0.05).gain
    g0 = model.convert(dataclasses.replace(p, cxo_f=0.0), 0.05).gain
    assert g1 / g0 - 1 == approx(1.5e-15 / p.cf_f(16), rel=0.01)
    assert g2 / g0 - 1 == approx(3.0e-15 / p.cf_f(16), rel=0.02)


def test_cs_is_its_units_and_the_ac_reading_a_printed_check():
    # 100 units of 34.4 fF; the AC reading 0.025 % low (the OTA's in-phase answer) or 0.2 % high: Cs is the units
    assert model.sampling_capacitance_f(100, CU, 100 * CU * (1 - 0.00025)) == approx(100 * CU, rel=1e-12)
    assert model.sampling_capacitance_f(100, CU, 100 * CU * 1.002) == approx(100 * CU, rel=1e-12)
    assert model.sampling_capacitance_f(50, CU, 50 * CU) == approx(50 * CU, rel=1e-12)
    assert model.cs_ac_deviation(100, CU, 100 * CU * 1.002) == approx(0.002, rel=1e-9)
    assert model.cs_ac_deviation(100, CU, 100 * CU * (1 - 0.0076)) == approx(-0.0076, rel=1e-9)
    with pytest.raises(ValueError):
        model.sampling_capacitance_f(100, math.nan, 100 * CU)
    with pytest.raises(ValueError):
        model.sampling_capacitance_f(0, CU, 100 * CU)
    with pytest.raises(ValueError):
        model.sampling_capacitance_f(100, CU, -1.0)
    with pytest.raises(ValueError):
        model.cs_ac_deviation(100, CU, math.nan)


@pytest.mark.parametrize("drop", ["chg_down_dout_v", "chg_down_dq_sw_c", "chg_up_dx_v", "blk_n_cs_units",
                                  "chg_b_start_dev_v", "chg_x_start_dev_v", "blk_n_cs_a_units", "blk_az_q4_c",
                                  "blk_amp_out4_v", "blk_c_bb_wire_f", "blk_n_in_sw_a_units"])
def test_missing_step_or_unit_figure_fails(drop):
    blk, chg = _figures()
    (chg if drop in chg else blk).pop(drop)
    with pytest.raises(ValueError, match=drop):
        model.params_from_figures("tt", blk, chg, 500e-9)


LEVELS = ((0.35, -55e-6), (0.4, -50e-6), (0.9, 0.0), (1.2, 30e-6), (1.25, 35e-6))    # 1e-4 per volt: A0 = 1e4


def test_fast_offset_from_two_steps_known_answer():
    # delta = f1 d + f2 d^2 with f1 = -5 uV/V, f2 = -60 uV/V^2; X moves by the static difference less delta(end)
    f1, f2 = -5e-6, -60e-6

    def step(start, end):
        static = model.input_offset_v(LEVELS, start) - model.input_offset_v(LEVELS, end)
        delta = lambda o: f1 * (o - 0.9) + f2 * (o - 0.9) ** 2
        return (start, end, static + delta(start) - delta(end))
    got = model.fast_offset_terms(LEVELS, 0.9, [step(0.902, 0.4), step(0.903, 1.2)])
    assert got == approx((f1, f2), rel=1e-6)
    # X 13 uV lower than the static offsets put it at 0.4 V and 8 uV lower at 1.2 V (as at sf_hot): delta is
    # +13 uV at d = -0.5 V and +8 uV at d = +0.3 V, so f2 = (13 x 0.3 + 8 x 0.5) uV / (0.25 x 0.3 + 0.09 x 0.5)
    s = [(0.9, 0.4, 50e-6 - 13e-6), (0.9, 1.2, -30e-6 - 8e-6)]
    f1, f2 = model.fast_offset_terms(LEVELS, 0.9, s)
    assert f2 == approx(7.9e-6 / 0.12, rel=1e-9)
    assert f1 == approx((8e-6 - 0.09 * f2) / 0.3, rel=1e-9)
    # a sign swapped in dX shows as a changed answer, not the same one
    assert model.fast_offset_terms(LEVELS, 0.9, [(0.9, 0.4, -(50e-6 - 13e-6)), s[1]])[1] != approx(f2)


def test_fast_offset_refuses_bad_steps():
    with pytest.raises(ValueError):
        model.fast_offset_terms(LEVELS, 0.9, [(0.9, 0.4, 40e-6), (0.9, 0.45, 35e-6)])     # both down
    with pytest.raises(ValueError):
        model.fast_offset_terms(LEVELS, 0.9, [(0.9, 0.4, 40e-6), (0.9, 0.95, 1e-6)])      # a step too small
    with pytest.raises(ValueError):
        model.fast_offset_terms(LEVELS, 0.9, [(0.9, 0.4, math.nan), (0.9, 1.2, -30e-6)])
    with pytest.raises(ValueError):
        model.fast_offset_terms(LEVELS, 0.9, [(0.9, 0.4, 40e-6)])


def test_fast_offset_enters_the_conversion():
    # f2 = +60 uV/V^2: at OUT = 0.4 V (0 V in) the OTA's offset is 15 uV above its static value, so X sits 15 uV
    # lower and OUT lower by C_X / Cf_e of it; at OUT_az nothing changes
    p = params(levels=LEVELS)
    q = params(levels=LEVELS, fast_off_2=60e-6)
    assert q.fast_off_v(0.9) == 0.0 and q.fast_off_v(0.4) == approx(15e-6)
    d = model.convert(q, 0.0).out_v - model.convert(p, 0.0).out_v
    assert d == approx(-15e-6 * 116 / 12.5, rel=0.02)
    assert model.convert(q, 0.0).out_v - model.convert(params(levels=LEVELS, fast_off_2=-60e-6), 0.0).out_v == \
        approx(2 * d, rel=0.02)


# ---- gain 4: the mode is a parameter of the model's functions ----

def test_gain4_takes_cs_a_and_keeps_c_x():
    # Cs_a = 50 Cu on Cf(16) = 12.5 Cu: G = 4; C_X is gain 8's, so 1 + 1/(A0 beta) is the same factor
    p = params(levels=((0.35, -0.55e-4), (1.25, 0.35e-4)))          # A0 = 1e4
    c8, c4 = model.convert(p, 0.05), model.convert(p, 0.10, mode=4)
    assert c4.gain / c8.gain == approx(0.5, rel=1e-4)
    assert c4.gain == approx(4 / (1 + 116 / 12.5 / c4.a0), rel=1e-9)
    assert c4.out_final_v == approx(c8.out_final_v, abs=5e-5)       # 0.8 V both: 50 mV x 8, 100 mV x 4
    assert model.gain_at(p, mode=4) == approx(model.gain_at(p) / 2, rel=1e-4)


def test_gain4_charges_refer_to_the_input_over_cs_a():
    # every offset term is a charge on X over the active Cs: twice as large at the input in gain 4
    p = params(dq_c=0.25e-15, cxo_f=-1e-15, dq_ota_c=0.3e-15, out_chg_v=0.4, x_p1e_v=0.9 - 5e-6,
               b_start_dev_v=2e-6, dy_chg_v=-1e-3)
    c8, c4 = model.convert(p, 0.05), model.convert(p, 0.10, mode=4)
    for term in ("vos_charge_v", "vos_kick_v", "vos_y_v", "vos_held_v"):
        assert getattr(c4, term) == approx(2 * getattr(c8, term), rel=1e-3), term
    assert c4.vos_charge_v == approx(-0.25e-15 / (50 * CU))
    # the auto-zero residual: X's part over Cs_a, B's part (Cs_a dB_0 / Cs_a) as in gain 8
    assert model.az_residual_v(p, 4) == approx(116 * CU * 5e-6 / (50 * CU) + 2e-6)
    assert model.az_residual_v(p, 8) == approx(116 * CU * 5e-6 / (100 * CU) + 2e-6)


def test_gain4_noise_from_its_own_connections_over_cs_a():
    p = params()
    n4 = model.noise(p, 4.0, mode=4)
    assert n4.az_q_in_uv == approx(330e-18 / (50 * CU) * 1e6)
    assert n4.amp_in_uv == approx(420 / 4)
    c_y = 32 * CU
    assert n4.ktc_y_in_uv == approx(model.ktc_noise_v(c_y, 300.0) * CU / (50 * CU) * 1e6, rel=1e-9)
    assert n4.total_uv == approx(math.sqrt(n4.az_q_in_uv ** 2 + n4.amp_in_uv ** 2 + n4.ktc_y_in_uv ** 2))
    assert n4.ktc_inp_uv == approx(model.ktc_noise_v(50 * CU, 300.0) * 1e6)
    # BB's passive estimate: kT/C_BB through Cs_b / Cs_a = 1; printed only, not in the total
    assert n4.ktc_bb_in_uv == approx(model.ktc_noise_v(51 * CU, 300.0) * 1e6)
    assert model.noise(p, 8.0).ktc_bb_in_uv == 0.0
    # the same charge noise doubles at the input
    same = params(az_q4_c=300e-18, amp_out4_v=400e-6)
    assert model.noise(same, 4.0, mode=4).az_q_in_uv == approx(2 * model.noise(same, 8.0).az_q_in_uv)


def test_gain4_source_charges_b_alone_through_its_half_of_the_switches():
    p = params()
    assert model.tau_b_for_source_s(p, 1e3, 4) == approx((1e3 + 600.0) * 50.5 * CU)
    assert model.tau_b_for_source_s(p, 1e3) == approx((1e3 + 300.0) * 101 * CU)


@pytest.mark.parametrize("mode", [2, 0, "4", True, None])
def test_a_mode_that_is_not_8_or_4_fails(mode):
    with pytest.raises(ValueError):
        model.convert(params(), 0.05, mode=mode)
    with pytest.raises(ValueError):
        model.noise(params(), 8.0, mode=mode)


def test_params_refuse_a_cs_a_that_is_not_a_part_of_cs():
    with pytest.raises(ValueError):
        params(cs_a_f=100 * CU)


def test_params_from_figures_gain4_parts():
    p = model.params_from_figures("tt", *_figures(), 500e-9)
    cu = 4e-12 / 1.17 / 100
    assert p.cs_a_f == approx(50 * cu)
    assert p.c_b_f == approx(100 * cu + 70e-15) and p.c_b_a_f == approx(50 * cu + 35e-15)
    assert p.c_bb_f == approx(50 * cu + 35e-15)
    assert p.r_on_a_ohm == approx(2 * p.r_on_in_ohm)


def test_figures_print_gain4_beside_gain8():
    p = params()
    blk, chg = _figures()
    info = {"x_switch_units": 4, "dummy_units": 2, "cs_a_units": 50, "cs_b_units": 50}
    conv, conv4 = model.convert(p, 0.05), model.convert(p, 0.10, mode=4)
    f = mb.figures_of(p, conv, conv.out_v + 1e-5, blk, chg, info, conv4, conv4.out_v - 2e-5)
    assert f["err_mv"] == approx(0.01) and f["err4_mv"] == approx(0.02) and f["err4_signed_mv"] == approx(0.02)
    assert f["noise4_uv"] == approx(model.noise(p, conv4.gain, mode=4).total_uv)
    keys = list(f)
    assert keys.index("noise4_uv") == keys.index("noise_uv") + 1
    assert keys.index("err4_mv") == keys.index("err_mv") + 1


def test_macro_deck_gain4_is_a_transient_of_its_own(tmp_path):
    class Sim:
        header, netlist, includes = tmp_path / "h", tmp_path / "n", [tmp_path / "k", tmp_path / "ha", tmp_path / "m"]
        params = {"vdd": "1.8", "vddd": "1.8"}
    eight = mb.macro_deck(Sim, 0.8)
    four = mb.macro_deck(Sim, 0.8, vid=0.1, gain4=True)
    for text in (eight, four):
        assert "rise=2" not in text and ".tran 1n 1720.000n" in text and "@" not in text
        en = [line for line in text.splitlines() if line.startswith("ven ")][0]
        assert en == "ven en_s 0 pwl(0 0 260.000n 0 261.000n {vddd})"
    assert "vgain gain_s 0 0" in eight and "vgain gain_s 0 {vddd}" in four
    assert "vinp inp_s 0 {0.8 + 0.1 / 2}" in four and "vinn inn_s 0 {0.8 - 0.1 / 2}" in four
