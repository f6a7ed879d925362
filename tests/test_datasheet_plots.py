"""Tests of the datasheet's plot script."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_plots.py"
_spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


# ---- phase margin: a two-pole loop with a known answer ---------------------------------------------

def _two_pole(a0, p1, p2, turns=0):
    """T = a0 / ((1 + jf/p1)(1 + jf/p2)) on 40 points a decade: |T| in dB, continuous phase in deg."""
    f = np.logspace(3, 9, 241)
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    return f, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t))) + 360.0 * turns


def _two_pole_answer(a0, p1, p2):
    """Crossover and margin from |T| = 1 solved exactly."""
    # (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f_c = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f_c, 180.0 - math.degrees(math.atan(f_c / p1) + math.atan(f_c / p2))


@pytest.mark.parametrize("p2", [10e6, 20e6])
def test_phase_margin_known_answer(p2):
    f, mag, ph = _two_pole(1e4, 1e3, p2)
    f_c, pm = plots.phase_margin(f, mag, ph)
    f_ref, pm_ref = _two_pole_answer(1e4, 1e3, p2)
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert f_c == pytest.approx(f_ref, rel=0.01)


def test_phase_margin_tells_a_factor_of_two_in_the_second_pole():
    f, mag, ph = _two_pole(1e4, 1e3, 10e6)
    f2, mag2, ph2 = _two_pole(1e4, 1e3, 20e6)
    assert plots.phase_margin(f2, mag2, ph2)[1] - plots.phase_margin(f, mag, ph)[1] > 10


@pytest.mark.parametrize("turns", [-1, 1])
def test_phase_margin_ignores_whole_turns_of_the_continuous_phase(turns):
    f, mag, ph = _two_pole(1e4, 1e3, 10e6)
    f, mag, turned = _two_pole(1e4, 1e3, 10e6, turns)
    assert plots.phase_margin(f, mag, turned)[1] == pytest.approx(plots.phase_margin(f, mag, ph)[1], abs=1e-9)


def test_phase_margin_of_an_unstable_loop_is_negative():
    # three poles at 1 MHz with 40 dB: the phase passes -180 deg well before the crossover
    f = np.logspace(3, 9, 241)
    t = 100 / (1 + 1j * f / 1e6) ** 3
    _, pm = plots.phase_margin(f, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t))))
    assert pm < -30


def test_phase_margin_fails_without_a_crossover():
    f, mag, ph = _two_pole(0.5, 1e3, 10e6)
    with pytest.raises(plots.PlotInputError, match="never falls through 0 dB"):
        plots.phase_margin(f, mag, ph)


# ---- wake record: an exponential with a known settling time ----------------------------------------

def _write_wake(folder, printed_us=None, swap=False):
    """EN rises at 100 ns, OUT steps from 0.9 V to 1.12 V at 400 ns with tau = 50 ns, VALID rises at 800 ns."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0.0, 3e-6, 0.5e-9)
    en = np.clip((t - 100e-9) / 1e-9, 0, 1) * 1.8
    valid = np.clip((t - 800e-9) / 1e-9, 0, 1) * 1.8
    out = np.where(t < 400e-9, 0.9, 1.12 - 0.22 * np.exp(-(t - 400e-9) / 50e-9))
    first, second = (valid, en) if swap else (en, valid)
    np.savetxt(folder / "wake.txt", np.column_stack([t, out, t, first, t, second]))
    expected_us = (300e-9 + 50e-9 * math.log(0.22 / 0.72e-3)) * 1e6 - 0.5e-3  # EN's mid-swing is 0.5 ns late
    (folder / "post.log").write_text(f"wake_us = {expected_us if printed_us is None else printed_us:.6f}\n")
    return expected_us


def test_wake4_record_is_the_second_wake_up(tmp_path):
    """Two wake-ups in one record, split where EN falls: the second is gain 4's, read against wake4_us."""
    folder = tmp_path / "tt"
    folder.mkdir()
    t = np.arange(0.0, 6e-6, 0.5e-9)
    en = np.where((t >= 100e-9) & (t < 3e-6) | (t >= 3.1e-6), 1.8, 0.0)
    valid = np.where((t >= 800e-9) & (t < 3e-6) | (t >= 3.8e-6), 1.8, 0.0)
    out = np.where(t < 400e-9, 0.9, 1.12 - 0.22 * np.exp(-(t - 400e-9) / 50e-9))
    second = t >= 3e-6
    out[second] = np.where(t[second] < 3.4e-6, 0.9, 1.12 - 0.22 * np.exp(-(t[second] - 3.4e-6) / 80e-9))
    np.savetxt(folder / "wake.txt", np.column_stack([t, out, t, en, t, valid]))
    expected4_us = (300e-9 + 80e-9 * math.log(0.22 / 0.72e-3)) * 1e6
    (folder / "post.log").write_text(f"wake_us = 0.5\nwake4_us = {expected4_us:.6f}\n")
    rec = plots.wake_record(folder, "tt", "wake4")
    assert rec["wake_us"] == pytest.approx(expected4_us, abs=2e-3)
    assert rec["valid_us"] == pytest.approx(0.7, abs=1e-3)


def test_wake_record_known_answer(tmp_path):
    expected = _write_wake(tmp_path / "tt")
    rec = plots.wake_record(tmp_path / "tt", "tt")
    assert rec["wake_us"] == pytest.approx(expected, abs=2e-3)
    assert rec["valid_us"] == pytest.approx(0.7, abs=1e-3)
    assert rec["settled"] == pytest.approx(1.12, abs=1e-6)


def test_wake_record_fails_when_the_bench_printed_another_time(tmp_path):
    _write_wake(tmp_path / "tt", printed_us=0.5)
    with pytest.raises(plots.PlotInputError, match="the bench printed"):
        plots.wake_record(tmp_path / "tt", "tt")


def test_wake_record_fails_with_en_and_valid_swapped(tmp_path):
    _write_wake(tmp_path / "tt", swap=True)
    with pytest.raises(plots.PlotInputError):
        plots.wake_record(tmp_path / "tt", "tt")


def test_wake_record_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(plots.PlotInputError, match="wake.txt is missing"):
        plots.wake_record(tmp_path / "none", "tt")
    folder = tmp_path / "cut"
    folder.mkdir()
    np.savetxt(folder / "wake.txt", np.ones((20, 4)))
    with pytest.raises(plots.PlotInputError, match="4 columns"):
        plots.wake_record(folder, "tt")
    (folder / "wake.txt").write_text("0 1 0 x 0 1\n" * 20)
    with pytest.raises(plots.PlotInputError, match="garbled"):
        plots.wake_record(folder, "tt")


# ---- model CSVs -------------------------------------------------------------------------------------

def _gain_code(path, corners=("tt",), skip=None, repeat=None):
    lines = ["corner,code,gain"]
    for corner in corners:
        for code in range(32):
            if code == skip:
                continue
            lines.append(f"{corner},{code},{8.35 / (1 + 0.0025 * code):.6f}")
            if code == repeat:
                lines.append(f"{corner},{code},8.0")
    path.write_text("\n".join(lines) + "\n")


def test_gain_code_record_reads_every_code(tmp_path):
    _gain_code(tmp_path / "g.csv", corners=("tt", "ff_hot"))
    gains = plots.gain_code_record(tmp_path / "g.csv")
    assert sorted(gains) == ["ff_hot", "tt"]
    assert gains["tt"][0] == pytest.approx(8.35) and gains["tt"][31] == pytest.approx(8.35 / 1.0775, rel=1e-6)


@pytest.mark.parametrize("kwargs, message", [({"skip": 7}, "31 of the 32 codes"),
                                             ({"repeat": 7}, "given twice")])
def test_gain_code_record_fails_on_a_missing_or_repeated_code(tmp_path, kwargs, message):
    _gain_code(tmp_path / "g.csv", **kwargs)
    with pytest.raises(plots.PlotInputError, match=message):
        plots.gain_code_record(tmp_path / "g.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header None"),
    ("corner,gain,code\ntt,8,0\n", "header"),
    ("corner,code,gain\n", "no rows"),
    ("corner,code,gain\ntt,0,eight\n", "not a number"),
    ("corner,code,gain\ntt,0,nan\n", "not finite"),
    ("corner,code,gain\ntt,0\n", "2 fields"),
    ("corner,code,gain\nslow,0,8\n", "corner 'slow'"),
    ("corner,code,gain\ntt,0.5,8\n", "not an integer"),
    ("corner,code,gain\ntt,0,-8\n", "not positive"),
])
def test_model_csv_fails_when_garbled(tmp_path, text, message):
    (tmp_path / "g.csv").write_text(text)
    with pytest.raises(plots.PlotInputError, match=message):
        plots.gain_code_record(tmp_path / "g.csv")


def test_model_csv_fails_when_missing_and_names_the_file(tmp_path):
    with pytest.raises(plots.PlotInputError, match=r"gain_code\.csv is missing"):
        plots.gain_code_record(tmp_path / "gain_code.csv")


def _linearity(path, leave_out=None):
    lines = ["corner,vicm_v,vin_mv,out_v,fit_err_mv"]
    for corner in plots.CORNERS:
        for vicm in (0.2, 0.8, 1.4):
            if (corner, vicm) == leave_out:
                continue
            for vin in (0, 25, 50, 75, 100):
                lines.append(f"{corner},{vicm},{vin},{0.4 + 8 * vin / 1000:.6f},{0.01 * (vin - 50) ** 2 / 2500:.6f}")
    path.write_text("\n".join(lines) + "\n")


def test_the_plots_draw_the_locks_five_corners_each_in_its_own_colour():
    import tomllib
    with open(SCRIPT.parents[1] / "signoff" / "rotaz.limits.toml", "rb") as handle:
        lock = tuple(c["name"] for c in tomllib.load(handle)["corner"])
    assert plots.CORNERS == lock == ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
    assert set(plots.COLOURS) == set(plots.CORNERS)
    assert len(set(plots.COLOURS.values())) == len(plots.CORNERS)


def test_linearity_record_reads_fifteen_curves(tmp_path):
    _linearity(tmp_path / "l.csv")
    curves = plots.linearity_record(tmp_path / "l.csv")
    assert len(curves) == 15
    vin, err = curves[("ss_cold", 1.4)]
    assert list(vin) == [0, 25, 50, 75, 100] and err[0] == pytest.approx(0.01) and err[2] == 0


def test_linearity_record_fails_without_a_common_mode(tmp_path):
    _linearity(tmp_path / "l.csv", leave_out=("ff_hot", 0.2))
    with pytest.raises(plots.PlotInputError, match="ff_hot at 0.2 V has 0 points"):
        plots.linearity_record(tmp_path / "l.csv")


def test_linearity_record_fails_without_a_skewed_corner(tmp_path):
    _linearity(tmp_path / "l.csv", leave_out=("sf_hot", 1.4))
    with pytest.raises(plots.PlotInputError, match="sf_hot at 1.4 V has 0 points"):
        plots.linearity_record(tmp_path / "l.csv")


def test_source_record_needs_ss_cold(tmp_path):
    rows = "".join(f"tt,{r},{0.001 * r}\n" for r in (10, 100, 1000, 10000))
    (tmp_path / "s.csv").write_text("corner,rsource_ohm,gain_err_pct\n" + rows)
    with pytest.raises(plots.PlotInputError, match="no ss_cold"):
        plots.source_record(tmp_path / "s.csv")
    (tmp_path / "s.csv").write_text("corner,rsource_ohm,gain_err_pct\n" + rows.replace("tt", "ss_cold"))
    r, err = plots.source_record(tmp_path / "s.csv")["ss_cold"]
    assert list(r) == [10, 100, 1000, 10000] and err[-1] == pytest.approx(10)


# ---- the script as a whole: a missing input fails before anything is drawn --------------------------

def test_main_fails_without_the_model_and_draws_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["trim", "source", "--model", str(tmp_path / "model"), "--out", str(out)]) == 1
    assert "gain_code.csv is missing" in capsys.readouterr().err
    assert not out.exists()


def test_source_plot_needs_the_transistor_check(tmp_path, capsys):
    model = tmp_path / "model"
    model.mkdir()
    rows = "".join(f"ss_cold,{r},{-0.001 * r}\n" for r in (10, 100, 1000, 10000))
    (model / "source.csv").write_text("corner,rsource_ohm,gain_err_pct\n" + rows)
    out = tmp_path / "doc"
    assert plots.main(["source", "--model", str(model), "--out", str(out)]) == 1
    assert "source_check.csv is missing" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_without_the_run_name(tmp_path, capsys):
    for corner in plots.CORNERS:
        _write_wake(tmp_path / "wake/spec/wake" / corner)
    assert plots.main(["wake", "--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "run.txt is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_main_fails_when_the_wake_run_lacks_a_corner(tmp_path, capsys):
    for corner in ("tt", "ss_cold", "ff_hot", "sf_hot"):
        _write_wake(tmp_path / "wake/spec/wake" / corner)
    (tmp_path / "wake/run.txt").write_text("commit 0000000, 2026-12-26\n")
    assert plots.main(["wake", "--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "fs_cold/wake.txt is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_main_draws_a_small_png_from_good_records(tmp_path):
    for corner in plots.CORNERS:
        _write_wake(tmp_path / "wake/spec/wake" / corner)
    (tmp_path / "wake/run.txt").write_text("commit 0000000, 2026-12-26\n")
    assert plots.main(["wake", "--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 0
    png = (tmp_path / "doc/plot_wake.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) < 100_000
    assert int.from_bytes(png[16:20], "big") == 800 and int.from_bytes(png[20:24], "big") == 500


def test_main_draws_trim_and_source_at_the_five_corners(tmp_path):
    model = tmp_path / "model"
    model.mkdir()
    _gain_code(model / "gain_code.csv", corners=plots.CORNERS)
    _linearity(model / "linearity.csv")
    rows = "".join(f"{c},{r},{-0.001 * r}\n" for c in ("ss_cold", "fs_cold") for r in (10, 100, 1000, 10000))
    (model / "source.csv").write_text("corner,rsource_ohm,gain_err_pct\n" + rows)
    (model / "source_check.csv").write_text("corner,rsource_ohm,gain_err_pct\n" + rows)
    assert plots.main(["trim", "source", "--model", str(model), "--out", str(tmp_path / "doc")]) == 0
    for name in ("plot_trim.png", "plot_source.png"):
        png = (tmp_path / "doc" / name).read_bytes()
        assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) < 150_000
