# ==============================================================================
# plots.py  datasheet plots from the benches
# ==============================================================================
"""Datasheet plots from signoff sim runs of the benches and the fit's table.

Usage: python3 scripts/plots.py [--reuse] [--fit-temp 125]
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from twiline import fit, snm  # noqa: E402

CONFIG = "signoff/twiline.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
TIMEOUT_S = 3600
DPI = 100
SAMPLES = 40

# run: bench, corner, VDD, temperature, samples
RUNSETS = {
    "butterfly": ("snm",    "fs", 1.08, 125, 0),
    "access":    ("access", "ss", 1.08, -40, 0),
    "snm_40":    ("snm",    "fs", 1.08, 125, SAMPLES),
    "offset_40": ("offset", "ff", 1.32, 125, SAMPLES),
}

# access bench: WL15 rises for read n at 17.725 ns + n * 20 ns
READS = {"read of 0": 17.725e-9, "read of 1": 57.725e-9}
WAVES = ("WL", "BL", "VR", "SAE", "OUT")


class PlotError(Exception):
    """A run or a file that can't give its plot."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command(name):
    bench, corner, vdd, temp, samples = RUNSETS[name]
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
            "--samples", str(samples), "-j", "2", "--out", str((RUNS / name).relative_to(ROOT))]


def run(name, reuse):
    """Run folder and printed output of one run. With reuse, a finished run
    of the same command is read back from its log."""
    folder, log = RUNS / name, RUNS / f"{name}.log"
    words = command(name)
    if reuse and log.is_file():
        lines = log.read_text().splitlines()
        if lines and lines[0] == " ".join(words) and folder.is_dir():
            return folder, "\n".join(lines[1:])
    RUNS.mkdir(parents=True, exist_ok=True)
    print(" ".join(words), flush=True)
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PlotError(f"{name}: signoff sim timed out after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(" ".join(words) + "\n" + output)
    if result.returncode != 0:
        raise PlotError(f"{name}: signoff sim exited {result.returncode}, see {log.relative_to(ROOT)}")
    return folder, output


def netlist_kind(folder):
    """Extracted cells of a run, from the headers of its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    extracted = re.findall(r"^\* (\S+), extracted by ", path.read_text(errors="replace"), re.M)
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def caption(name, folder):
    bench, corner, vdd, temp, samples = RUNSETS[name]
    draw = f"{samples} mismatch samples, default seeds" if samples else "nominal"
    return f"{bench} bench, {corner}, {vdd:.2f} V, {temp:g} C\n{draw}\n{netlist_kind(folder)}"


def run_folders(folder, bench):
    runs = sorted(path for path in (folder / "spec" / bench).iterdir() if path.is_dir()) \
        if (folder / "spec" / bench).is_dir() else []
    if not runs:
        raise PlotError(f"{folder}: no runs of {bench}")
    return runs


def printed(folder, name):
    """The one value printed as 'name = number' in a run's logs."""
    found = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            found += re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise PlotError(f"{folder}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{folder}: {name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{folder}: {name} is not finite")
    return value


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Description": "made by make plots (scripts/plots.py)"})
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"{path.relative_to(ROOT)}: {size // 1024} kB")
    return path


# ------------------------------------------------------------------------------
# Read butterfly
# ------------------------------------------------------------------------------

def largest_square(q_forced, qb_out, qb_forced, q_out, above):
    """Lower-left corner and side of the largest square in one lobe, found as
    in the SNM measure on the curves turned by 45 degrees."""
    u_a, v_a = snm.rotate(q_forced, qb_out)
    u_b, v_b = snm.rotate(q_out, qb_forced)
    u_b, v_b = u_b[::-1], v_b[::-1]
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    u = numpy.linspace(low, high, 4001)
    gap = numpy.interp(u, u_a, v_a) - numpy.interp(u, u_b, v_b)
    crossings = numpy.nonzero(numpy.sign(gap[:-1]) != numpy.sign(gap[1:]))[0]
    if len(crossings) < 2:
        raise PlotError("the butterfly has no lobes")
    lobe = slice(crossings[0] + 1, crossings[-1] + 1)
    index = lobe.start + int(numpy.argmax(gap[lobe] if above else -gap[lobe]))
    side = abs(float(gap[index])) / math.sqrt(2)
    v_low = min(numpy.interp(u[index], u_a, v_a), numpy.interp(u[index], u_b, v_b))
    x, y = (u[index] + v_low) / math.sqrt(2), (v_low - u[index]) / math.sqrt(2)
    return x, y, side


def plot_butterfly(reuse):
    folder, _ = run("butterfly", reuse)
    runs = run_folders(folder, "snm")
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} snm runs, expected one")
    q_forced, qb_out = snm.read_curve(runs[0] / snm.FORWARD_FILE)
    qb_forced, q_out = snm.read_curve(runs[0] / snm.BACKWARD_FILE)
    measured = printed(runs[0], "read_snm_mv")
    sides = snm.lobe_squares(q_forced, qb_out, qb_forced, q_out)

    figure, axes = pyplot.subplots(figsize=(4.6, 4.6))
    axes.plot(q_forced, qb_out, label="QB against forced Q")
    axes.plot(q_out, qb_forced, label="Q against forced QB")
    for above, measure in zip((True, False), sides):
        x, y, side = largest_square(q_forced, qb_out, qb_forced, q_out, above)
        if abs(side - measure) > 0.5e-3:
            raise PlotError(f"drawn square of {side * 1000:.1f} mV differs from the measured {measure * 1000:.1f} mV")
        axes.add_patch(matplotlib.patches.Rectangle((x, y), side, side, fill=False, color="black", linewidth=1))
        axes.annotate(f"{side * 1000:.1f} mV", (x + side, y + side), fontsize=8,
                      xytext=(3, 3), textcoords="offset points")
    if abs(min(sides) * 1000 - measured) > 0.01 + 1e-9:
        raise PlotError(f"squares of {min(sides) * 1000:.2f} mV against read_snm_mv = {measured:.2f}")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Read butterfly, read SNM {measured:.1f} mV\n{caption('butterfly', runs[0])}", fontsize=9)
    figure.tight_layout()
    return save(figure, "twiline_butterfly.png")


# ------------------------------------------------------------------------------
# Read of 0 and read of 1
# ------------------------------------------------------------------------------

def read_waves(path):
    """Time and the five waves from the access bench's wrdata file, whose
    columns are pairs of time and value."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(WAVES) or data.shape[0] < 100:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * len(WAVES)}")
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path}: values not finite")
    time = data[:, 0]
    if numpy.any(data[:, 0::2] != time[:, None]) or numpy.any(numpy.diff(time) <= 0):
        raise PlotError(f"{path}: the time columns differ or do not rise")
    return time, dict(zip(WAVES, data[:, 1::2].T))


def plot_access(reuse):
    folder, _ = run("access", reuse)
    runs = run_folders(folder, "access")
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} access runs, expected one")
    time, waves = read_waves(runs[0] / "access_waves.txt")
    access_ns = printed(runs[0], "read_access_ns")

    figure, panels = pyplot.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axes, (label, start) in zip(panels, READS.items()):
        window = (time >= start - 0.5e-9) & (time <= start + 5e-9)
        if window.sum() < 20 or time[-1] < start + 5e-9:
            raise PlotError(f"access waves do not cover the {label}")
        for name in WAVES:
            axes.plot((time[window] - start) * 1e9, waves[name][window], label=name, linewidth=1)
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("time from the access start (ns)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("V")
    panels[1].legend(fontsize=8, loc="center right")
    figure.suptitle(f"Word 15, column 15, worst read access {access_ns:.2f} ns\n{caption('access', runs[0])}",
                    fontsize=9)
    figure.tight_layout()
    return save(figure, "twiline_access.png")


# ------------------------------------------------------------------------------
# Mismatch distributions
# ------------------------------------------------------------------------------

def samples(name, figure_name, reuse):
    folder, output = run(name, reuse)
    bench = RUNSETS[name][0]
    runs = [path for path in run_folders(folder, bench) if re.search(r"_sample_\d+$", path.name)]
    if len(runs) != SAMPLES:
        raise PlotError(f"{folder}: {len(runs)} sample runs of {bench}, expected {SAMPLES}")
    values = numpy.array([printed(path, figure_name) for path in runs])
    spread = re.search(rf"{re.escape(figure_name)}=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)", output)
    if not spread:
        raise PlotError(f"{name}: signoff sim printed no spread of {figure_name}")
    least, greatest, sigma = (float(word) for word in spread.groups())
    if not (math.isclose(values.min(), least, abs_tol=0.01 * abs(least) + 0.01)
            and math.isclose(values.max(), greatest, abs_tol=0.01 * abs(greatest) + 0.01)
            and math.isclose(values.std(ddof=1), sigma, rel_tol=0.02, abs_tol=0.05)):
        raise PlotError(f"{name}: the sample logs do not agree with the spread that signoff sim printed")
    return values, runs[0]


def plot_distributions(reuse):
    figure, panels = pyplot.subplots(1, 2, figsize=(8, 4))
    for axes, (name, figure_name, label) in zip(panels, (("snm_40", "read_snm_mv", "read SNM (mV)"),
                                                         ("offset_40", "offset_mv", "SA input offset (mV)"))):
        values, first = samples(name, figure_name, reuse)
        mean, sigma = values.mean(), values.std(ddof=1)
        spread = f"mean {mean:.1f} mV, sigma {sigma:.2f} mV"
        if name == "snm_40":
            spread += f", mean - 3 sigma {mean - 3 * sigma:.1f} mV"
        axes.hist(values, bins=12, color="tab:blue", alpha=0.8)
        axes.axvline(mean, color="black", linewidth=1)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.set_title(f"{spread}\n{caption(name, first)}", fontsize=8)
    figure.tight_layout()
    return save(figure, "twiline_mismatch.png")


# ------------------------------------------------------------------------------
# Fit surfaces
# ------------------------------------------------------------------------------

def plot_fit(table, temp):
    rows = fit.read_table(table)
    fits, pick, _ = fit.fit_all(rows, fit.WRITE_MIN_MV, fit.WRITE0_MIN_MV)
    good = [row for row in rows if row["failure"] is None]
    wn = numpy.array([row["wdrv_um"] for row in good])
    wp = numpy.array([row["wload_um"] for row in good])
    mesh_n, mesh_p = numpy.meshgrid(numpy.linspace(wn.min(), wn.max(), 81),
                                    numpy.linspace(wp.min(), wp.max(), 81), indexing="ij")

    figure, panels = pyplot.subplots(1, 2, figsize=(8, 3.6))
    for axes, (key, label) in zip(panels, (("snm_mv", "read SNM fit (mV)"), ("power_nw", "hold power fit (nW)"))):
        surface = fit.evaluate(fits[key], mesh_n, mesh_p)
        filled = axes.contourf(mesh_n, mesh_p, surface, levels=12, cmap="viridis")
        figure.colorbar(filled, ax=axes)
        for name, bound, style in (("write_mv", fit.WRITE_MIN_MV, "solid"), ("write0_mv", fit.WRITE0_MIN_MV, "dashed")):
            write = fit.evaluate(fits[name], mesh_n, mesh_p)
            if write.min() < bound < write.max():
                axes.contour(mesh_n, mesh_p, write, levels=[bound], colors="white", linewidths=1, linestyles=style)
        axes.plot(wn, wp, "k.", markersize=3, clip_on=False)
        axes.plot(pick["wdrv_um"], pick["wload_um"], "r*", markersize=12, clip_on=False, zorder=5)
        axes.set_xlabel("wdrv, N3 and N5 (um)")
        axes.set_ylabel("wload, P2 and P4 (um)")
        axes.set_title(label, fontsize=9)
    figure.suptitle(f"Cell width fit, make fit TEMP={temp:g}: snm at ss, 1.08 V, {temp:g} C "
                    f"and cell_hold at ff, 1.32 V, {temp:g} C,\n{len(rows)} nominal runs each, schematic; "
                    f"star at the chosen pair {pick['wdrv_um']:.2f} / {pick['wload_um']:.2f} um", fontsize=8)
    figure.tight_layout()
    return save(figure, "twiline_fit.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plots.py", description="Draw the datasheet plots.")
    parser.add_argument("--reuse", action="store_true", help="read back finished runs in build/plots")
    parser.add_argument("--fit-temp", type=float, default=125.0,
                        help="temperature of the make fit run whose grid table is drawn (default 125)")
    args = parser.parse_args(argv)
    table = ROOT / "build" / "fit" / f"{args.fit_temp:g}C" / "grid.csv"
    if not table.is_file():
        print(f"plots: {table.relative_to(ROOT)} is missing, run make fit TEMP={args.fit_temp:g} first", file=sys.stderr)
        return 1
    try:
        plot_fit(table, args.fit_temp)
        plot_butterfly(args.reuse)
        plot_distributions(args.reuse)
        plot_access(args.reuse)
    except (PlotError, fit.FitError, snm.CurveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
