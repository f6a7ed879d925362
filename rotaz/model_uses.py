"""ROTAZ model uses: linearity, source impedance, trim over dice."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rotaz import model
from rotaz import trim
from rotaz.model_bench import BenchError, Simulator, macro_out, params_from_json

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "model"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")   # the lock's five (signoff/rotaz.limits.toml)
VICMS = (0.2, 0.8, 1.4)
SOURCES = ["rotaz/model.py", "rotaz/model_bench.py", "benches/model_blocks.sp", "benches/model_parts.sp",
           "benches/model_charge.sp", "benches/model_macro.sp", "spice/rotaz_core.spice", "benches/harness.inc"]
JOBS = 3                  # ngspice processes at once: the model bench runs its decks one after another, so
                          # signoff's -j is the count; the source check's pool of macro runs takes the same


def _newest_source():
    paths = [ROOT / p for p in SOURCES]
    paths += list((ROOT / "build" / "netlists").glob("*.spice")) + list((ROOT / "build" / "extracted").glob("*.spice"))
    return max(p.stat().st_mtime for p in paths if p.exists())


def run_folder(vicm):
    return OUT / "runs" / f"vicm_{vicm:g}"


def _params_files(folder):
    return {p.parent.name: p for p in folder.glob("spec/model/*/model_params.json")}


def corner_params(corners, vicm):
    """{run name: Params} of the model bench at each corner for input common mode vicm, running signoff for
    the corners whose run is missing or older than the sources."""
    folder = run_folder(vicm)
    found = _params_files(folder)
    fresh = all(any(name.startswith(c) for name in found) for c in corners) and \
        all(p.stat().st_mtime > _newest_source() for p in found.values())
    if not fresh:
        command = ["signoff", "sim", "signoff/rotaz.toml", "model", "--corner", ",".join(corners),
                   "-j", str(min(JOBS, len(corners))), "--out", str(folder)]
        if vicm != 0.8:
            command[6:6] = ["--at", f"vicm={vicm:g}"]
        print("$ " + " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, end="")
        if done.returncode != 0:
            print(done.stderr, file=sys.stderr)
        found = _params_files(folder)
    result = {}
    for corner in corners:
        names = [n for n in found if n.startswith(corner)]
        if len(names) != 1:
            raise BenchError(f"no model run at {corner} (vicm {vicm:g}) in {folder}: the bench failed there")
        result[corner] = params_from_json(found[names[0]].read_text())
    return result


def bench_figures(vicm):
    """The model bench's own printed figures per run folder name (err_mv and the like), from signoff's values."""
    table = run_folder(vicm) / "spec" / "values.csv"
    if not table.exists():
        return {}
    rows = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row.get("corner", "?"), {})[row.get("figure", "?")] = row.get("value")
    return rows


def linearity():
    """OUT over 0..100 mV at 0.2, 0.8, 1.4 V common mode at every corner, and the gain at each trim code."""
    OUT.mkdir(parents=True, exist_ok=True)
    vins = [k * 0.005 for k in range(21)]
    rows, worst = [], []
    for vicm in VICMS:
        for corner, p in corner_params(CORNERS, vicm).items():
            outs = [model.convert(p, v).out_v for v in vins]
            errs = model.straight_line_error(vins, outs)
            for v, o, e in zip(vins, outs, errs):
                rows.append((corner, f"{vicm:g}", f"{v * 1e3:g}", f"{o:.7f}", f"{e * 1e3:.5f}"))
            worst.append((corner, vicm, model.worst(errs) * 1e3, outs[-1] - outs[0]))
    with open(OUT / "linearity.csv", "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["corner", "vicm_v", "vin_mv", "out_v", "fit_err_mv"])
        w.writerows(rows)
    print("linearity: worst deviation from the best straight line over 0..100 mV, at OUT (model)")
    for corner, vicm, err, span in worst:
        print(f"  {corner:8s} vicm {vicm:.1f} V: {err:+.4f} mV (span {span * 1e3:.2f} mV)")
    codes = []
    for corner, p in corner_params(CORNERS, 0.8).items():
        for code in range(model.CODE_MAX + 1):
            codes.append((corner, code, f"{model.gain_at(p, code):.6f}"))
    with open(OUT / "gain_code.csv", "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["corner", "code", "gain"])
        w.writerows(codes)
    for corner in CORNERS:
        g = {int(c): float(x) for k, c, x in codes if k == corner}
        step = 100 * (g[15] / g[16] - 1)
        print(f"gain_code {corner}: code 0 {g[0]:.4f}, code 16 {g[16]:.4f}, code 31 {g[31]:.4f}, step at 16 "
              f"{step:.3f} %")
    print(f"wrote {OUT / 'linearity.csv'} and {OUT / 'gain_code.csv'}")


SOURCE_OHMS = (10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 1e4)
TRIMMED_WORST_PCT = 0.042     # the gain row's worst figure at ss_cold after trim (README, CI run of 11ff4f9)
GAIN_ROW_PCT = 0.5
SETTLING_BUDGET_PCT = 0.01    # the gain-error budget's share for settling at VALID


def largest_source_ohm(p, limit_pct, ref):
    """The largest source impedance (Ohm) whose gain error stays within limit_pct of ref (bisection in log R)."""
    lo, hi = 10.0, 1e7

    def err(r):
        return abs(100 * (model.gain_at(p, r_source_ohm=r) / ref - 1))

    if err(hi) <= limit_pct:
        return hi
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if err(mid) <= limit_pct else (lo, mid)
    return lo


SOURCE_CORNERS = ("ss_cold",)            # the slowest amplify loop and the largest R_on of the five corners
CHECK_OHMS = (1e3, 3e3, 10e3, 30e3)      # the transistor check's sources (the harness's 1 kOhm is the least)


def source(corners=SOURCE_CORNERS, check_ohm=CHECK_OHMS, folder=None):
    """Gain error against the source impedance at each of corners (model), and a check on the transistors at
    each (check_ohm; none if empty). Writes source.csv and source_check.csv into folder (build/model/)."""
    folder = OUT if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = corner_params(tuple(corners), 0.8)
    rows, checks = [], []
    for corner in corners:
        p = runs[corner]
        ref = model.gain_at(p, r_source_ohm=SOURCE_OHMS[0])
        errs = [(r, 100 * (model.gain_at(p, r_source_ohm=r) / ref - 1)) for r in SOURCE_OHMS]
        rows += [(corner, f"{r:g}", f"{e:.6f}") for r, e in errs]
        print(f"source: gain error against 10 Ohm at {corner} (model)")
        for r, e in errs:
            print(f"  {r:8.0f} Ohm: {e:+.6f} %")
        r_settle = largest_source_ohm(p, SETTLING_BUDGET_PCT, ref)
        r_row = largest_source_ohm(p, GAIN_ROW_PCT - TRIMMED_WORST_PCT, ref)
        print(f"largest source within the settling share ({SETTLING_BUDGET_PCT} %): {r_settle / 1e3:.1f} kOhm; "
              f"within the gain row less its trimmed worst ({GAIN_ROW_PCT - TRIMMED_WORST_PCT:.3f} %): "
              f"{r_row / 1e3:.1f} kOhm")
        if check_ohm:
            checks += check_source(p, check_ohm, corner, folder)
    with open(folder / "source.csv", "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["corner", "rsource_ohm", "gain_err_pct"])
        w.writerows(rows)
    print(f"wrote {folder / 'source.csv'}")
    if check_ohm:
        with open(folder / "source_check.csv", "w", newline="") as handle:
            w = csv.writer(handle)
            w.writerow(["corner", "rsource_ohm", "gain_err_pct"])
            w.writerows(checks)
        print(f"wrote {folder / 'source_check.csv'}")


def check_source(p, ohms, corner="ss_cold", folder=None):
    """The transistors' 10/90 mV slope at corner with each source impedance in ohms (the harness's 1 kOhm plus a
    series resistor), against the model's p: two macro transients a source, JOBS at once. Returns the rows of
    source_check.csv: (corner, ohms, the slope's change in % against the lowest source checked)."""
    import concurrent.futures
    import os
    folder = (OUT if folder is None else Path(folder)) / "source_check" / corner
    header = sorted(run_folder(0.8).glob(f"spec/model/{corner}*/header.spice"))
    cells = sorted(run_folder(0.8).glob(f"spec/model/{corner}*/cells.spice"))
    if len(header) != 1 or len(cells) != 1:
        raise BenchError(f"the {corner} run folder has {len(header)} header.spice and {len(cells)} cells.spice, "
                         "not one each")
    text = header[0].read_text()
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", text)[1])
    vdd = float(re.findall(r"(?m)^\.param\s+vdd=(\S+)", text)[-1])
    jobs = []
    for r in ohms:
        if not r >= 1e3:
            raise BenchError(f"source {r:g} Ohm: the harness already puts 1 kOhm on each input")
        for vin in (0.010, 0.090):
            sub = folder / f"r{r:g}_v{vin * 1e3:g}"
            sub.mkdir(parents=True, exist_ok=True)
            env = dict(os.environ, SIGNOFF_HEADER=str(header[0]), SIGNOFF_NETLIST=str(cells[0]), SIGNOFF_DIR=str(sub),
                       SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_VDDD=f"{vdd:g}", SIGNOFF_CORNER=corner)
            spiceinit = run_folder(0.8) / "spice"
            if (spiceinit / ".spiceinit").exists():
                env["SPICE_USERINIT_DIR"] = str(spiceinit)
            jobs.append((r, vin, env))

    def one(job):
        r, vin, env = job
        sim = Simulator(env)
        out, _ = macro_out(sim, 0.8, vid=vin, r_extra_ohm=r - 1e3, name="macro")
        return r, vin, out

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(one, jobs))
    outs = {(r, vin): out for r, vin, out in results}
    print(f"source check at {corner}, 10/90 mV slope (transistors against the model):")
    slopes = {r: (outs[(r, 0.090)] - outs[(r, 0.010)]) / 0.080 for r in ohms}
    for r in ohms:
        mod = model.gain_at(p, r_source_ohm=r)
        print(f"  {r / 1e3:6.1f} kOhm: transistors {slopes[r]:.5f}, model {mod:.5f} ({100 * (mod / slopes[r] - 1):+.3f} %)")
    # The transistors' gain error against their own at the lowest source checked, for the datasheet's plot
    # beside the model's curve (the harness's 1 kOhm is the least a transistor run has).
    base = min(ohms)
    return [(corner, f"{r:g}", f"{100 * (slopes[r] / slopes[base] - 1):.6f}") for r in ohms]


DICE = 400
SEED = 20261226
N_SWEEP = (1, 2, 4, 8, 16, 32, 64)


def mim_sigma_rel(c_unit_f):
    """Relative mismatch sigma of one 4 x 4 um MIM unit, from the kit's sw_mm_cmim (per sqrt(um2))."""
    import os
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    for path in sorted(pdk.glob("*.spice")):
        match = re.search(r"(?im)\bsw_mm_cmim\s*=\s*([-+\d.eE]+)", path.read_text(errors="replace"))
        if match:
            dw = 0.15   # um added to each side by the kit's MIM model (the core's notes)
            return float(match[1]) / math.sqrt((4 + dw) * (4 + dw))
    raise BenchError(f"sw_mm_cmim not found under {pdk}")


def die_gain(p, cs, cf_main, cb, units, cxo, a0):
    """A die's gain at each code: Cs, Cf's units, the bridge Cb and the bank's 31 units (groups 1, 2, 4, 8, 16)
    as drawn on that die; C_Y's wiring as at the corner."""
    c_y_wire = p.c_y_f - 32 * p.c_unit_f
    c_y = cb + sum(units) + c_y_wire
    groups, k = [], 0
    for size in (1, 2, 4, 8, 16):
        groups.append(sum(units[k:k + size]))
        k += size
    gains = []
    for code in range(32):
        on = sum(g for bit, g in enumerate(groups) if (code >> bit) & 1)
        cf = cf_main + cb * on / c_y + cxo
        gains.append(model.closed_loop_gain(cs, cf, p.cx_f, a0))
    return gains


def trim_dice(p, noise_uv, n_avg, rng, dice):
    """Trim each die with the production procedure, noise_uv of input-referred Gaussian noise per conversion;
    returns [(die, code, gain_err_pct)] of the true gain at the chosen code."""
    result = []
    sigma = noise_uv * 1e-6
    for die, (gains, vos) in enumerate(dice):
        def convert_many(pairs, gains=gains, vos=vos):
            return [p.vref_v + gains[c] * (v + vos + rng.normal(0, sigma)) for c, v in pairs]
        r = trim.trim_batched(convert_many, n_avg=n_avg)
        result.append((die, r.code, 100 * (gains[r.code] / trim.GAIN_TARGET - 1)))
    return result


def nearest_code(gains):
    """The code whose gain is nearest the target, 8: what a noiseless trim should pick."""
    errs = [abs(g / trim.GAIN_TARGET - 1) for g in gains]
    if len(errs) != trim.CODE_MAX + 1 or not all(math.isfinite(e) for e in errs):
        raise ValueError(f"a die needs {trim.CODE_MAX + 1} finite gains, not {gains!r}")
    return errs.index(min(errs))


def make_dice(p, count, rng):
    s = mim_sigma_rel(p.c_unit_f)
    a0 = model.secant_a0(p.conv_levels, p.out_az_v, 0.8)
    cxo = p.cxo_at_f(0.8)
    dice = []
    for _ in range(count):
        cu = p.c_unit_f * (1 + s * rng.standard_normal(100 + 12 + 1 + 31))
        cs, cf_main, cb, units = cu[:100].sum(), cu[100:112].sum(), cu[112], list(cu[113:])
        dice.append((die_gain(p, cs, cf_main, cb, units, cxo, a0), rng.normal(0, 0.06e-3)))
    return dice, s


def trim_use():
    """The trim procedure over many dice with the model's noise per conversion, at N = 1 and the default N."""
    OUT.mkdir(parents=True, exist_ok=True)
    runs = corner_params(CORNERS, 0.8)
    noises = {c: model.noise(p, model.convert(p, 0.05).gain).total_uv for c, p in runs.items()}
    worst_corner = max(noises, key=noises.get)
    noise_uv = noises[worst_corner]
    print("model.noise_uv: " + ", ".join(f"{c} {v:.1f}" for c, v in noises.items()) +
          f" uV; worst {worst_corner}")
    p = runs["tt"]
    rng = np.random.default_rng(SEED)
    dice, s = make_dice(p, DICE, rng)
    print(f"{DICE} dice at tt (trim at 27 C, 1.8 V), MIM unit mismatch sigma {100 * s:.3f} % (the kit's), "
          f"offset sigma 0.06 mV, seed {SEED}")
    untrimmed = [100 * (g[16] / 8 - 1) for g, _ in dice]
    print(f"  untrimmed gain error at code 16: mean {np.mean(untrimmed):+.3f} %, sigma {np.std(untrimmed):.3f} %")
    best = [nearest_code(g) for g, _ in dice]
    rows, summary = [], {}
    for n in N_SWEEP:
        res = trim_dice(p, noise_uv, n, np.random.default_rng(SEED + n), dice)
        errs = np.array([e for _, _, e in res])
        off = sum(code != best[die] for die, code, _ in res)
        summary[n] = (float(np.std(errs)), float(np.max(np.abs(errs))), float(np.percentile(np.abs(errs), 99.7)), off)
        if n in (1, trim.N_DEFAULT):
            rows += [(n, die, code, f"{e:.5f}") for die, code, e in res]
    noiseless = trim_dice(p, 0.0, 1, np.random.default_rng(SEED), dice)
    e0 = np.array([e for _, _, e in noiseless])
    off0 = sum(code != best[die] for die, code, _ in noiseless)
    print(f"  noiseless (quantisation only): sigma {np.std(e0):.4f} %, 99.7 % of dice within "
          f"{np.percentile(np.abs(e0), 99.7):.4f} %, worst {np.max(np.abs(e0)):.4f} %, {off0} dice off the nearest code")
    for n, (sd, wmax, p997, off) in summary.items():
        mark = "  <- N_DEFAULT" if n == trim.N_DEFAULT else ""
        print(f"  N = {n:2d}: sigma {sd:.4f} %, 99.7 % of dice within {p997:.4f} %, worst {wmax:.4f} %, "
              f"{off} dice off the nearest code{mark}")
    rule = trim.n_avg_for_noise(noise_uv)
    print(f"  the sizing rule gives N = {rule} for {noise_uv:.1f} uV (rotaz.trim.N_DEFAULT = {trim.N_DEFAULT})")
    with open(OUT / "trim_dice.csv", "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["n_avg", "die", "code", "gain_err_pct"])
        w.writerows(rows)
    print(f"wrote {OUT / 'trim_dice.csv'}")


def main(argv=None):
    """ROTAZ model uses: linearity, source impedance, trim over dice.

    `python3 -m rotaz.model_uses linearity|source|trim` (the make targets model-linearity, model-source, model-trim).
    Each takes the model's parameters from block runs that it makes itself: `signoff sim signoff/rotaz.toml model`
    at the corners it names, under build/model/runs/, whose bench writes model_params.json beside its log (a run
    folder is made again when it is older than the model's sources or the built netlists). It writes its CSV under
    build/model/ and prints its figures; the commands and figures are recorded in "The ROTAZ model".
    """
    parser = argparse.ArgumentParser(description="ROTAZ model uses")
    parser.add_argument("use", choices=["linearity", "source", "trim"])
    args = parser.parse_args(argv)
    {"linearity": linearity, "source": source, "trim": trim_use}[args.use]()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"model use failed: {error}", file=sys.stderr)
        sys.exit(1)
