"""Tests of the trim bench's deck writer."""

# Only the parts that need no ngspice; the bench itself runs through signoff (signoff sim ... trim).

import re

import pytest

from rotaz import trim_bench as tb

CLOCK_EDGES = [50e-9 + k * 100e-9 for k in range(400)]   # rising edges of the harness's clock


def _pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line)[1].split()
    times = [0.0 if t == "0" else float(t[:-1]) * 1e-9 for t in body[0::2]]
    return list(zip(times, body[1::2]))


def _deck(conversions, at_trim=True):
    return tb.deck_text(conversions, "/x/header.spice", "/x/cells.spice", ["/x/kit.spice", "/x/harness.inc", "/x/macro.spice"],
                        at_trim, {"vdd": "1.62", "vddd": "1.62"})


def _source(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(name + " "))


def test_en_rises_10ns_after_a_clock_edge_after_reset():
    starts = tb.en_times(6)
    assert starts[0] > 150e-9 + 100e-9      # after the second reset flop's edge (150 ns)
    for t in starts:
        assert min(abs(t - (edge + 10e-9)) for edge in CLOCK_EDGES) < 1e-12


def test_inputs_and_trim_move_only_while_en_is_low():
    conversions = [(0, 0.01), (0, 0.09), (31, 0.01), (31, 0.09), (5, 0.01), (26, 0.09)]
    deck = _deck(conversions)
    en = _pwl_points(_source(deck, "ven"))
    high = [(en[i][0], en[i + 2][0]) for i in range(1, len(en) - 2, 4)]   # (rise start, fall start)
    assert len(high) == 6
    for t_rise, t_fall in high:
        assert t_fall - t_rise == pytest.approx(tb.T_EN_HIGH)
        assert t_fall - (t_rise + tb.T_VALID_AFTER_EN) >= 100e-9       # held 100 ns past VALID
    for name in ("vinp", "vinn", "vt0", "vt1", "vt2", "vt3", "vt4", "vgain"):
        for t, _ in _pwl_points(_source(deck, name))[1:]:
            assert not any(r - 50e-9 <= t <= f + 50e-9 for r, f in high), (name, t)


def test_trim_bits_and_inputs_encode_each_conversion():
    conversions = [(1, 0.01), (16, 0.09), (30, 0.01)]
    deck = _deck(conversions)
    starts = tb.en_times(3)

    def level(name, t):
        value = "0"
        for time, v in _pwl_points(_source(deck, name)):
            if time <= t:
                value = v
        return value

    for (code, vin), t_en in zip(conversions, starts):
        bits = [level(f"vt{b}", t_en) == "{vddd}" for b in range(5)]
        assert sum(bit << b for b, bit in enumerate(bits)) == code        # trim0 is the LSB
        vp, vn = float(level("vinp", t_en)), float(level("vinn", t_en))
        assert vp - vn == pytest.approx(vin, abs=1e-9)
        assert (vp + vn) / 2 == pytest.approx(tb.VICM, abs=1e-9)


def test_deck_order_and_conditions():
    deck = _deck([(0, 0.01), (31, 0.09)], at_trim=True).splitlines()
    i_header = deck.index(".include /x/header.spice")
    assert deck[i_header + 1] == ".temp 27"
    assert deck[i_header + 2] == ".param vdd=1.8 vddd=1.8"
    assert deck.index(".include /x/cells.spice") > i_header + 2
    i_harness = deck.index(".include /x/harness.inc")
    last_vddd = max(i for i, line in enumerate(deck) if "vddd=" in line and line.startswith(".param"))
    assert last_vddd > i_harness and deck[last_vddd] == ".param vdd=1.8 vddd=1.8"
    assert sum(line.startswith(".meas tran vout_") for line in deck) == 2
    assert ".meas tran vout_2 find v(out) when v(valid)={vddd/2} rise=2" in deck
    corner = _deck([(7, 0.01)], at_trim=False).splitlines()
    assert ".temp 27" not in corner
    assert ".param vdd=1.62 vddd=1.62" in corner


def test_deck_refuses_bad_codes():
    with pytest.raises(tb.BenchError):
        _deck([(32, 0.01)])
    with pytest.raises(tb.BenchError):
        _deck([])


def test_header_params():
    header = ".include /k/models.spice\n.param mc_mm_switch=1\n.option seed=3\n.temp -40\n.param vdd=1.62\n.param vddd=1.62\n"
    assert tb.header_params(header) == {"vdd": "1.62", "vddd": "1.62"}
    with pytest.raises(tb.BenchError):
        tb.header_params(".param vdd=1.8\n")


def test_same_mismatch_both_ways():
    sim = tb.Simulator.__new__(tb.Simulator)
    sim.fingerprints = [("trim1", {"a": 3.4438e-14, "b": 3.4455e-14}), ("trim2", {"a": 3.4438e-14, "b": 3.4455e-14})]
    assert sim.same_mismatch()
    sim.fingerprints.append(("corner3", {"a": 3.4438e-14, "b": 3.4470e-14}))
    assert not sim.same_mismatch()
    sim.fingerprints = [("trim1", {"a": 3.4470e-14}), ("trim2", {"a": 3.4438e-14})]
    assert not sim.same_mismatch()


def test_missing_environment_fails():
    with pytest.raises(tb.BenchError, match="SIGNOFF_"):
        tb.Simulator({})



def test_transient_ends_after_the_last_valid_before_en_falls():
    # two conversions: EN rises at 360 and 2160 ns; the last VALID is accepted until 2160 + 1390 + 60 ns
    deck = _deck([(0, 0.01), (31, 0.09)])
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert tran == ".tran 1.000n 3620.000n 0 20.000n"       # TSTEP 1 ns, TSTOP, TSTART 0, TMAX 20 ns
    en = _pwl_points(_source(deck, "ven"))
    rises = [en[i][0] for i in range(len(en) - 1) if en[i][1] == "0" and en[i + 1][1] == "{vddd}"]
    assert rises == pytest.approx([360e-9, 2160e-9])
    t_stop = 3620e-9
    assert t_stop > rises[-1] + tb.T_VALID_AFTER_EN + tb.T_VALID_WINDOW     # a late VALID is still inside
    assert t_stop < rises[-1] + tb.T_EN_HIGH                                 # the last power-down is left out


def test_gain_per_conversion_moves_only_while_en_is_low():
    # the corner's transient: gain 8 at 10 and 90 mV, then gain 4 at 20 and 180 mV at the same code
    conversions = [(17, tb.VLO), (17, tb.VHI), (17, tb.VLO4, 4), (17, tb.VHI4, 4)]
    deck = _deck(conversions, at_trim=False)
    en = _pwl_points(_source(deck, "ven"))
    high = [(en[i][0], en[i + 2][0]) for i in range(1, len(en) - 2, 4)]
    gain = _pwl_points(_source(deck, "vgain"))
    assert gain[0] == (0.0, "0")
    for t, _ in gain[1:]:
        assert not any(r - 50e-9 <= t <= f + 50e-9 for r, f in high), t
    starts = tb.en_times(4)

    def level(t):
        value = gain[0][1]
        for time, v in gain:
            if time <= t:
                value = v
        return value
    assert [level(t) for t in starts] == ["0", "0", "{vddd}", "{vddd}"]
    assert sum(line.startswith(".meas tran vout_") for line in deck.splitlines()) == 4


def test_gain8_alone_writes_gain_low_throughout():
    deck = _deck([(0, 0.01), (31, 0.09)])
    assert _source(deck, "vgain") == "vgain gain_s 0 pwl(0 0)"


@pytest.mark.parametrize("bad", [(16, 0.01, 2), (16, 0.01, True), (16, 0.01, 4, 1), (16,)])
def test_a_conversion_with_a_gain_not_8_or_4_fails(bad):
    with pytest.raises(tb.BenchError):
        _deck([bad])
