"""Tests of the model's uses (rotaz.model_uses): the corners, the count of ngspice processes, the source check."""

import csv
import threading
import time
import tomllib
import types
from pathlib import Path

import pytest

from rotaz import model_uses
from rotaz.model_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]


def lock_corners():
    with open(ROOT / "signoff" / "rotaz.limits.toml", "rb") as handle:
        return tuple(c["name"] for c in tomllib.load(handle)["corner"])


def test_the_uses_run_at_the_locks_five_corners():
    assert lock_corners() == ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
    assert model_uses.CORNERS == lock_corners()
    assert set(model_uses.SOURCE_CORNERS) <= set(model_uses.CORNERS)


# ---- the model bench's runs: at most three ngspice processes, and no run is no answer ------------------------

@pytest.mark.parametrize("vicm, at", [(0.8, None), (0.2, "vicm=0.2")])
def test_corner_params_asks_signoff_for_three_at_once_and_fails_when_no_run_came(tmp_path, monkeypatch, vicm, at):
    monkeypatch.setattr(model_uses, "OUT", tmp_path)
    commands = []

    def fake_run(command, **kwargs):
        commands.append(command)
        return types.SimpleNamespace(returncode=1, stdout="", stderr="bench failed")

    monkeypatch.setattr(model_uses.subprocess, "run", fake_run)
    with pytest.raises(BenchError, match="no model run at tt"):
        model_uses.corner_params(model_uses.CORNERS, vicm)
    [command] = commands
    assert model_uses.JOBS == 3
    assert command[command.index("-j") + 1] == "3"
    assert command[command.index("--corner") + 1] == "tt,ss_cold,ff_hot,fs_cold,sf_hot"
    assert ("--at" in command) == (at is not None)
    if at:
        assert command[command.index("--at") + 1] == at


# ---- the source check on the transistors: known slopes, the worker limit, missing inputs ------------------

def _corner_run(out, corner, temp="-40", vdd="1.62"):
    folder = out / "runs" / "vicm_0.8" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* header\n.temp {temp}\n.param vdd=1.8\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text("* cells\n")


def _fake_macro(monkeypatch, seen):
    """OUT = 0.4 + 8 vin (1 - R / 100 kOhm), R the whole source (the harness's 1 kOhm and the extra resistor)."""
    lock = threading.Lock()
    running = [0]

    def macro_out(sim, vicm, vid, r_extra_ohm, name):
        with lock:
            running[0] += 1
            seen["most"] = max(seen.get("most", 0), running[0])
            seen.setdefault("envs", []).append(sim)
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return 0.4 + 8 * vid * (1 - (r_extra_ohm + 1e3) / 1e5), 0.0

    monkeypatch.setattr(model_uses, "Simulator", lambda env: env)
    monkeypatch.setattr(model_uses, "macro_out", macro_out)
    monkeypatch.setattr(model_uses.model, "gain_at", lambda p, code=16, r_source_ohm=None: 8.0)


def test_check_source_known_answer_at_a_skewed_corner_three_at_once(tmp_path, monkeypatch):
    monkeypatch.setattr(model_uses, "OUT", tmp_path)
    _corner_run(tmp_path, "fs_cold")
    seen = {}
    _fake_macro(monkeypatch, seen)
    rows = model_uses.check_source(None, (1e3, 3e3, 10e3, 30e3), "fs_cold", tmp_path / "use")
    got = {float(r): float(e) for corner, r, e in rows if corner == "fs_cold"}
    assert len(rows) == 4 and len(got) == 4
    assert got[1e3] == 0
    assert got[10e3] == pytest.approx(100 * (0.90 / 0.99 - 1), abs=1e-4)      # -9.09 %: a loss, not a gain
    assert got[30e3] == pytest.approx(100 * (0.70 / 0.99 - 1), abs=1e-4)
    assert seen["most"] <= 3 and len(seen["envs"]) == 8
    env = seen["envs"][0]
    assert (env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"]) == ("fs_cold", "-40", "1.62")
    assert Path(env["SIGNOFF_DIR"]).parent == tmp_path / "use" / "source_check" / "fs_cold"


def test_check_source_fails_without_the_corners_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_uses, "OUT", tmp_path)
    _corner_run(tmp_path, "ss_cold")
    _fake_macro(monkeypatch, {})
    with pytest.raises(BenchError, match="the sf_hot run folder has 0 header.spice"):
        model_uses.check_source(None, (1e3, 10e3, 30e3), "sf_hot", tmp_path)


def test_check_source_refuses_a_source_below_the_harness(tmp_path, monkeypatch):
    monkeypatch.setattr(model_uses, "OUT", tmp_path)
    _corner_run(tmp_path, "ss_cold")
    _fake_macro(monkeypatch, {})
    with pytest.raises(BenchError, match="500 Ohm"):
        model_uses.check_source(None, (500, 10e3), "ss_cold", tmp_path)


def test_check_source_fails_when_a_macro_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_uses, "OUT", tmp_path)
    _corner_run(tmp_path, "ss_cold")
    _fake_macro(monkeypatch, {})

    def broken(sim, vicm, vid, r_extra_ohm, name):
        raise BenchError("ngspice (macro) exited with 1")

    monkeypatch.setattr(model_uses, "macro_out", broken)
    with pytest.raises(BenchError, match="exited with 1"):
        model_uses.check_source(None, (1e3, 10e3, 30e3), "ss_cold", tmp_path)


def test_source_writes_the_models_curve_of_each_corner(tmp_path, monkeypatch):
    # the model's gain falls as 8 (1 - R / 100 kOhm): at 10 kOhm 9.99 % below its value at 10 Ohm
    monkeypatch.setattr(model_uses, "corner_params", lambda corners, vicm: {c: c for c in corners})
    monkeypatch.setattr(model_uses.model, "gain_at", lambda p, code=16, r_source_ohm=None: 8 * (1 - r_source_ohm / 1e5))
    model_uses.source(corners=("ss_cold", "fs_cold"), check_ohm=(), folder=tmp_path)
    with open(tmp_path / "source.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [r["corner"] for r in rows] == ["ss_cold"] * 10 + ["fs_cold"] * 10
    at = {(r["corner"], float(r["rsource_ohm"])): float(r["gain_err_pct"]) for r in rows}
    assert at[("fs_cold", 10.0)] == 0
    assert at[("fs_cold", 1e4)] == pytest.approx(100 * (0.9 / 0.9999 - 1), abs=1e-5)
    assert not (tmp_path / "source_check.csv").exists()


# ---- the trim over dice: the code a noiseless trim should pick ---------------------------------------------

def test_nearest_code_known_answer():
    # the gain falls 0.25 % a code from 8.36: 8 lies at code 18.0 (8.36 / 8 - 1 = 0.045 = 18 x 0.0025)
    gains = [8.36 / (1 + 0.0025 * k) for k in range(32)]
    assert model_uses.nearest_code(gains) == 18
    # a gain that rises with the code puts 8 at the other end of the range
    assert model_uses.nearest_code([7.7 + 0.01 * k for k in range(32)]) == 30


@pytest.mark.parametrize("gains", [[8.0] * 31, [8.0] * 31 + [float("nan")], []])
def test_nearest_code_fails_on_a_short_or_garbled_die(gains):
    with pytest.raises(ValueError):
        model_uses.nearest_code(gains)
