"""ROTAZ datasheet plots."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rotaz.wake import VID4, conversions, crossing, wake_time  # noqa: E402  (the wake bench's own measure)

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")   # the lock's five (signoff/rotaz.limits.toml)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "fs_cold": "tab:purple",
           "sf_hot": "tab:orange"}
PLOTS = ("wake", "wake4", "loop", "trim", "source")
VID_WAKE = 0.09          # the wake bench's input (V): the band is 0.1 % of 8 x 90 mV
BAND_MV = 0.001 * 8 * VID_WAKE * 1e3
# The wake bench's second wake-up, in gain 4 at rotaz.wake.VID4 (180 mV): the same 0.72 mV band.
WAKE_PARTS = {"wake": (0, 8, VID_WAKE, "wake_us"), "wake4": (1, 4, VID4, "wake4_us")}
LINEARITY_VICM = (0.2, 0.8, 1.4)
PM_TOLERANCE_DEG = 0.2   # the curve's phase margin against the bench's own printed one
WAKE_TOLERANCE_US = 1e-3
FIGSIZE, DPI = (8.0, 5.0), 100   # 800 x 500 px
MODEL_TARGETS = "make model-linearity, make model-trim, make model-source"


class PlotInputError(Exception):
    """An input of a plot is missing, garbled or disagrees with the run that made it."""


# ---- inputs ---------------------------------------------------------------------------------------

def run_label(folder):
    """The run of one bench, as `make datasheet-plots` recorded it in folder/run.txt when the bench ran."""
    path = folder / "run.txt"
    if not path.is_file():
        raise PlotInputError(f"{path} is missing: run the benches with `make datasheet-plots`")
    text = path.read_text().strip()
    if not text or "\n" in text:
        raise PlotInputError(f"{path} must hold one line naming the run, not {text!r}")
    return text


def read_pairs(path, count):
    """A wrdata file of count time-value (or frequency-value) pairs on one scale: (scale, [values])."""
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise PlotInputError(f"{path} is garbled: {err}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise PlotInputError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                             f"not {2 * count} columns of {count} pairs")
    if not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path} holds a value that is not a number")
    scale = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(scale, data[:, 2 * k]):
            raise PlotInputError(f"{path}: pair {k + 1} is not on the scale of the first")
    if not np.all(np.diff(scale) > 0):
        raise PlotInputError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def printed(path, name):
    """The figure `name = number` that a bench printed into path."""
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise PlotInputError(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise PlotInputError(f"{path}: {name} = {found[0]!r} is not a number") from None


def wake_record(folder, corner, which="wake"):
    """One corner of the wake bench: times from EN (us), OUT (V), its settled value, VALID's rise and the
    wake-up time (us), checked against the wake-up time that the bench printed. which: "wake", the record's first
    conversion (gain 8, 90 mV), or "wake4", its second (gain 4, 180 mV), after EN's fall."""
    part, gain, vid, printed_name = WAKE_PARTS[which]
    t, (out, en, valid) = read_pairs(folder / "wake.txt", 3)
    vddd = float(en.max())
    if not vddd > 1.0:
        raise PlotInputError(f"{folder / 'wake.txt'}: EN peaks at {vddd:.3g} V, so it never rose")
    parts = conversions(t, en, vddd)
    if part >= len(parts):
        raise PlotInputError(f"{folder / 'wake.txt'}: {len(parts)} conversion(s), no {which} part")
    t, out, en, valid = t[parts[part]], out[parts[part]], en[parts[part]], valid[parts[part]]
    try:
        t_en = crossing(t, en, vddd / 2)
        t_valid = crossing(t, valid, vddd / 2)
        wake_us = wake_time(t, out, en, vddd, vid, gain) * 1e6
    except ValueError as err:
        raise PlotInputError(f"{folder / 'wake.txt'}: {err}") from None
    bench_us = printed(folder / "post.log", printed_name)
    if abs(wake_us - bench_us) > WAKE_TOLERANCE_US:
        raise PlotInputError(f"{folder}: the record gives {printed_name} {wake_us:.4f} us, the bench printed "
                             f"{bench_us:.4f} us")
    return {"corner": corner, "t_us": (t - t_en) * 1e6, "out": out, "settled": float(out[-1]),
            "valid_us": (t_valid - t_en) * 1e6, "wake_us": wake_us}


def phase_margin(freq, mag_db, phase_deg):
    """Crossover (Hz) and phase margin (deg) of a loop gain: the first fall of |T| through 0 dB, the phase
    interpolated there, and 180 deg + that phase taken into (-180, 180]."""
    below = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    if below.size == 0:
        raise PlotInputError("the loop gain never falls through 0 dB inside the sweep")
    k = below[0]
    frac = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    f_c = freq[k] + frac * (freq[k + 1] - freq[k])
    phase = phase_deg[k] + frac * (phase_deg[k + 1] - phase_deg[k])
    margin = (180.0 + phase) % 360.0
    if margin > 180.0:
        margin -= 360.0
    return f_c, margin


def loop_record(folder):
    """The loop bench at one corner: {(phase, R_src label): (f, |T| dB, phase deg, crossover Hz, PM deg)},
    each margin checked against the one that the bench printed for that source."""
    log = folder / "run.log"
    if not log.is_file():
        raise PlotInputError(f"{log} is missing")
    text = log.read_text()
    curves = {}
    for label, ohms, name in (("1 kOhm", 1000, "loop_gain_1k.txt"), ("10 Ohm", 10, "loop_gain_10.txt")):
        f, (az_db, az_ph, amp_db, amp_ph) = read_pairs(folder / name, 4)
        info = re.findall(rf"^info: R_src {ohms}: auto-zero PM (\S+) deg at \S+ MHz .*amplify PM (\S+) deg", text, re.M)
        if len(info) != 1:
            raise PlotInputError(f"{log} prints the margins at R_src {ohms} {len(info)} times, not once")
        for phase, mag, ph, bench in (("auto-zero", az_db, az_ph, info[0][0]), ("amplify", amp_db, amp_ph, info[0][1])):
            f_c, pm = phase_margin(f, mag, ph)
            if abs(pm - float(bench)) > PM_TOLERANCE_DEG:
                raise PlotInputError(f"{folder / name}: the {phase} curve gives PM {pm:.2f} deg, "
                                     f"the bench printed {float(bench):.2f} deg")
            # the continuous phase may sit a turn away: show it on the branch where it is pm - 180 at the crossover
            turns = round((np.interp(f_c, f, ph) - (pm - 180.0)) / 360.0)
            curves[(phase, label)] = (f, mag, ph - 360.0 * turns, f_c, pm)
    return curves


def read_csv(path, columns):
    """Rows of a model CSV as dicts of floats (the corner kept as text), with exactly the given header."""
    if not path.is_file():
        raise PlotInputError(f"{path} is missing: run the model first ({MODEL_TARGETS})")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [h.strip() for h in header] != list(columns):
            raise PlotInputError(f"{path}: header {header!r}, not {','.join(columns)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(columns):
                raise PlotInputError(f"{path} line {number}: {len(fields)} fields, not {len(columns)}")
            row = {"corner": fields[0].strip()}
            for name, field in zip(columns[1:], fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise PlotInputError(f"{path} line {number}: {name} = {field!r} is not a number") from None
                if not math.isfinite(value):
                    raise PlotInputError(f"{path} line {number}: {name} = {field!r} is not finite")
                row[name] = value
            if row["corner"] not in CORNERS:
                raise PlotInputError(f"{path} line {number}: corner {row['corner']!r} is none of {', '.join(CORNERS)}")
            rows.append(row)
    if not rows:
        raise PlotInputError(f"{path} has a header and no rows")
    return rows


def gain_code_record(path):
    """{corner: gains at codes 0..31}; every corner given must have each code once, and a positive gain."""
    by_corner = {}
    for row in read_csv(path, ("corner", "code", "gain")):
        code = row["code"]
        if code != int(code) or not 0 <= code <= 31:
            raise PlotInputError(f"{path}: code {code:g} is not an integer in 0..31")
        if not row["gain"] > 0:
            raise PlotInputError(f"{path}: gain {row['gain']:g} at {row['corner']} code {int(code)} is not positive")
        codes = by_corner.setdefault(row["corner"], {})
        if int(code) in codes:
            raise PlotInputError(f"{path}: code {int(code)} at {row['corner']} is given twice")
        codes[int(code)] = row["gain"]
    out = {}
    for corner, codes in by_corner.items():
        if sorted(codes) != list(range(32)):
            raise PlotInputError(f"{path}: {corner} has {len(codes)} of the 32 codes")
        out[corner] = np.array([codes[c] for c in range(32)])
    return out


def linearity_record(path):
    """{(corner, vicm): (vin_mv, fit_err_mv)} for every corner and 0.2, 0.8, 1.4 V, each over 0..100 mV."""
    groups = {}
    for row in read_csv(path, ("corner", "vicm_v", "vin_mv", "out_v", "fit_err_mv")):
        vicm = min(LINEARITY_VICM, key=lambda v: abs(v - row["vicm_v"]))
        if abs(vicm - row["vicm_v"]) > 1e-6:
            raise PlotInputError(f"{path}: common mode {row['vicm_v']:g} V is none of 0.2, 0.8, 1.4 V")
        if not -1e-6 <= row["vin_mv"] <= 100 + 1e-6:
            raise PlotInputError(f"{path}: input {row['vin_mv']:g} mV is outside 0..100 mV")
        groups.setdefault((row["corner"], vicm), []).append((row["vin_mv"], row["fit_err_mv"]))
    out = {}
    for corner in CORNERS:
        for vicm in LINEARITY_VICM:
            points = sorted(groups.get((corner, vicm), []))
            if len(points) < 3:
                raise PlotInputError(f"{path}: {corner} at {vicm} V has {len(points)} points, not 3 or more")
            vin = np.array([p[0] for p in points])
            if np.any(np.diff(vin) <= 0):
                raise PlotInputError(f"{path}: {corner} at {vicm} V gives one input twice")
            out[(corner, vicm)] = (vin, np.array([p[1] for p in points]))
    return out


def source_record(path):
    """{corner: (rsource_ohm, gain_err_pct)}, ss_cold among them, each with 3 or more positive impedances."""
    groups = {}
    for row in read_csv(path, ("corner", "rsource_ohm", "gain_err_pct")):
        if not row["rsource_ohm"] > 0:
            raise PlotInputError(f"{path}: source impedance {row['rsource_ohm']:g} Ohm is not positive")
        groups.setdefault(row["corner"], []).append((row["rsource_ohm"], row["gain_err_pct"]))
    if "ss_cold" not in groups:
        raise PlotInputError(f"{path} has no ss_cold rows")
    out = {}
    for corner, points in groups.items():
        points.sort()
        r = np.array([p[0] for p in points])
        if len(r) < 3 or np.any(np.diff(r) <= 0):
            raise PlotInputError(f"{path}: {corner} needs 3 or more distinct source impedances")
        out[corner] = (r, np.array([p[1] for p in points]))
    return out


def file_run(*paths):
    """The model's run: its CSV files with their day, and the commit checked out when they are drawn."""
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "no commit"
    files = " and ".join(f"{p.name} of {datetime.date.fromtimestamp(p.stat().st_mtime).isoformat()}" for p in paths)
    return f"model: {files}, commit {commit}"


# ---- drawing ---------------------------------------------------------------------------------------

def figure(rows=1, cols=1, **kwargs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, cols, figsize=FIGSIZE, dpi=DPI, **kwargs)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path}")


def draw_wake(records, run, path, which="wake"):
    plt, fig, (top, bottom) = figure(2, 1, sharex=True)
    for rec in records:
        colour = COLOURS[rec["corner"]]
        label = f"{rec['corner']}: wake {rec['wake_us']:.3f} us, VALID {rec['valid_us']:.3f} us"
        top.plot(rec["t_us"], rec["out"], color=colour, lw=1, label=label)
        bottom.plot(rec["t_us"], (rec["out"] - rec["settled"]) * 1e3, color=colour, lw=1)
        for ax in (top, bottom):
            ax.axvline(rec["valid_us"], color=colour, ls="--", lw=0.8)
        bottom.axvline(rec["wake_us"], color=colour, ls=":", lw=1.2)
    bottom.axhspan(-BAND_MV, BAND_MV, color="0.85", zorder=0, label=f"+-{BAND_MV:.2f} mV (0.1 %)")
    top.set_ylabel("OUT (V)")
    top.legend(fontsize=7, loc="lower right")
    what = "90 mV in, gain 8" if which == "wake" else "180 mV in, gain 4 (GAIN raised while EN was low)"
    top.set_title(f"Wake-up, {what}, code 16 (wake bench, OTA and bias extracted)\n{run}", fontsize=8)
    bottom.set_ylabel("OUT - settled (mV)")
    bottom.set_ylim(-3 * BAND_MV, 3 * BAND_MV)
    bottom.set_xlim(-0.1, 2.6)
    bottom.set_xlabel("time from EN (us); dashed: VALID rises, dotted: last exit from the band")
    bottom.legend(fontsize=7, loc="upper right")
    for ax in (top, bottom):
        ax.grid(True, lw=0.3)
    save(plt, fig, path)


def draw_loop(curves, run, path):
    plt, fig, (mag_ax, ph_ax) = figure(2, 1, sharex=True)
    colours = {"auto-zero": "tab:blue", "amplify": "tab:orange"}
    styles = {"1 kOhm": "-", "10 Ohm": "--"}
    for (phase, source), (f, mag, ph, f_c, pm) in sorted(curves.items()):
        label = f"{phase}, R_src {source}: PM {pm:.1f} deg at {f_c / 1e6:.2f} MHz"
        mag_ax.semilogx(f, mag, color=colours[phase], ls=styles[source], lw=1, label=label)
        ph_ax.semilogx(f, ph, color=colours[phase], ls=styles[source], lw=1)
        ph_ax.plot([f_c], [pm - 180.0], "o", color=colours[phase], ms=3)
    mag_ax.axhline(0, color="k", lw=0.6)
    ph_ax.axhline(-180, color="k", lw=0.6)
    mag_ax.set_ylabel("|T| (dB)")
    mag_ax.set_ylim(-60, 100)
    mag_ax.legend(fontsize=7, loc="lower left")
    mag_ax.set_title(f"Loop gain at tt, both phases (loop bench, OTA and bias extracted; {run})", fontsize=8)
    ph_ax.set_ylabel("phase of T (deg)")
    ph_ax.set_ylim(-270, 0)
    ph_ax.set_xlabel("frequency (Hz); dots: the crossovers")
    for ax in (mag_ax, ph_ax):
        ax.grid(True, which="both", lw=0.3)
    save(plt, fig, path)


def draw_trim(gains, linearity, run, path):
    plt, fig, (left, right) = figure(1, 2)
    codes = np.arange(32)
    for corner, gain in gains.items():
        step = 100.0 * np.mean(-np.diff(gain) / gain[1:])
        left.plot(codes, gain, "o-", ms=2, lw=1, color=COLOURS[corner], label=f"{corner}: step {step:.3f} %")
    left.axhline(8.0, color="k", lw=0.6)
    left.set_xlabel("trim code")
    left.set_ylabel("gain (V/V)")
    left.legend(fontsize=7)
    styles = {0.2: ":", 0.8: "-", 1.4: "--"}
    # a legend column per common mode, a row per corner in the lock's order
    for (corner, vicm), (vin, err) in sorted(linearity.items(), key=lambda item: (item[0][1], CORNERS.index(item[0][0]))):
        right.plot(vin, err * 1e3, color=COLOURS[corner], ls=styles[vicm], lw=1, label=f"{corner}, {vicm} V")
    right.set_xlabel("input (mV)")
    right.set_ylabel("OUT less its best straight line (uV)")
    right.legend(fontsize=6, ncol=3)
    for ax in (left, right):
        ax.grid(True, lw=0.3)
    fig.suptitle(f"Gain against trim code, and linearity over 0 to 100 mV\n({run})", fontsize=8)
    save(plt, fig, path)


def draw_source(sources, checks, run, path):
    plt, fig, ax = figure()
    for corner, (r, err) in sorted(sources.items(), key=lambda item: CORNERS.index(item[0])):
        ax.semilogx(r, err, "o-", ms=3, lw=1, color=COLOURS[corner], label=f"{corner}, model")
    # The transistor check beside the model: above a few kOhm the model misses what the transistors do.
    for corner, (r, err) in sorted(checks.items(), key=lambda item: CORNERS.index(item[0])):
        ax.semilogx(r, err, "s--", ms=5, lw=1, color="k", label=f"{corner}, transistors (extracted)")
    ax.axvline(1e3, color="0.5", ls="--", lw=0.8, label="the benches' 1 kOhm")
    ax.set_xlabel("source impedance of INP and INN, each (Ohm)")
    ax.set_ylabel("gain error (%)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Gain error against source impedance ({run})", fontsize=8)
    save(plt, fig, path)


# ---- main ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from sign-off runs and the model.")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots", help="the benches' run folder")
    parser.add_argument("--model", type=Path, default=ROOT / "build/model", help="the model's CSV folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="where the PNGs go")
    args = parser.parse_args(argv)
    unknown = [p for p in args.plots if p not in PLOTS]
    if unknown or not args.plots:
        parser.error(f"plots {unknown or args.plots}: choose among {', '.join(PLOTS)}")
    try:
        # every input of every plot asked for is read and checked before anything is drawn
        jobs = []
        if "wake" in args.plots:
            run = run_label(args.runs / "wake")
            records = [wake_record(args.runs / "wake/spec/wake" / c, c) for c in CORNERS]
            jobs.append(lambda: draw_wake(records, run, args.out / "plot_wake.png"))
        if "wake4" in args.plots:
            run4 = run_label(args.runs / "wake")
            records4 = [wake_record(args.runs / "wake/spec/wake" / c, c, "wake4") for c in CORNERS]
            jobs.append(lambda: draw_wake(records4, run4, args.out / "plot_wake4.png", "wake4"))
        if "loop" in args.plots:
            run = run_label(args.runs / "loop")
            curves = loop_record(args.runs / "loop/spec/loop/tt")
            jobs.append(lambda: draw_loop(curves, run, args.out / "plot_loop.png"))
        if "trim" in args.plots:
            gains = gain_code_record(args.model / "gain_code.csv")
            linearity = linearity_record(args.model / "linearity.csv")
            trim_run = file_run(args.model / "gain_code.csv", args.model / "linearity.csv")
            jobs.append(lambda: draw_trim(gains, linearity, trim_run, args.out / "plot_trim.png"))
        if "source" in args.plots:
            sources = source_record(args.model / "source.csv")
            checks = source_record(args.model / "source_check.csv")
            source_run = file_run(args.model / "source.csv", args.model / "source_check.csv")
            jobs.append(lambda: draw_source(sources, checks, source_run, args.out / "plot_source.png"))
    except PlotInputError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for job in jobs:
        job()
    return 0


if __name__ == "__main__":
    sys.exit(main())
