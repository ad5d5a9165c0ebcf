# ==============================================================================
# fit.py  cell width fit of power against read SNM
# ==============================================================================
"""Cell width fit by the quadratic surface of equation (1) in "PVT-Tolerant
7-Transistor SRAM Optimization via Polynomial Regression", Section IV.

Usage: python3 -m twiline.fit --temp 125
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "twiline" / "fit.toml"

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

WDRV_UM = (0.30, 0.45, 0.60, 0.80, 1.00)
WLOAD_UM = (0.15, 0.20, 0.30, 0.45, 0.60)
MESH = 101
JOBS = 2
MAX_JOBS = 4
TIMEOUT_S = 1800

WRITE_BOOST = 1.20
WRITE_MIN_MV = 100.0
WRITE0_MIN_MV = 100.0

# figure: bench, printed name, corner, VDD, temperature (None for --temp), more parameters
MEASUREMENTS = {
    "snm_mv":   ("snm",         "read_snm_mv",           "ss", 1.08, None,  {}),
    "power_nw": ("cell_hold",   "cell_hold_nw",          "ff", 1.32, None,  {}),
    "write_mv": ("cell_write1", "cell_write1_margin_mv", "ss", 1.08, -40.0, {"boost": WRITE_BOOST}),
    "write0_mv": ("cell_write0", "cell_write0_margin_mv", "sf", 1.08, 125.0, {"boost": WRITE_BOOST}),
}

TEMP_RANGE = (-40.0, 125.0)
COLUMNS = ("wdrv_um", "wload_um", "snm_mv", "power_nw", "write_mv", "write0_mv", "failure")
FIGURES = ("snm_mv", "power_nw", "write_mv", "write0_mv")


class FitError(Exception):
    """An input, a simulation or a fit that can't give a result."""


# ------------------------------------------------------------------------------
# Quadratic surface
# ------------------------------------------------------------------------------

def terms(wn, wp):
    """Columns Wn^i Wp^j, i and j from 0 to 2, in row-major order of a_ij."""
    wn, wp = numpy.asarray(wn, float), numpy.asarray(wp, float)
    return numpy.stack([wn ** i * wp ** j for i in range(3) for j in range(3)], axis=-1)


def fit_surface(wn, wp, values):
    """Least-squares coefficients a_ij (3 x 3) of f = sum a_ij Wn^i Wp^j."""
    wn, wp, values = (numpy.asarray(x, float).ravel() for x in (wn, wp, values))
    if not (len(wn) == len(wp) == len(values)):
        raise FitError("widths and values differ in length")
    if not numpy.all(numpy.isfinite(values)):
        raise FitError("a value to fit is not finite")
    if len(numpy.unique(wn)) < 3 or len(numpy.unique(wp)) < 3:
        raise FitError("a quadratic fit needs at least 3 distinct widths of each kind")
    matrix = terms(wn, wp)
    if numpy.linalg.matrix_rank(matrix) < 9:
        raise FitError(f"{len(values)} points do not determine the 9 coefficients")
    coefficients = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
    return coefficients.reshape(3, 3)


def evaluate(coefficients, wn, wp):
    return terms(wn, wp) @ numpy.asarray(coefficients).ravel()


def choose(snm_fit, power_fit, write_fit, write0_fit, wn_range, wp_range, write_min, write0_min, mesh=MESH):
    """Mesh point with the least normalized power/SNM among those whose write-1
    and write-0 margins both hold. Returns a dict of the pair, predictions and
    the maxima used."""
    wn, wp = numpy.meshgrid(numpy.linspace(*wn_range, mesh), numpy.linspace(*wp_range, mesh), indexing="ij")
    snm_value = evaluate(snm_fit, wn, wp)
    power_value = evaluate(power_fit, wn, wp)
    write_value = evaluate(write_fit, wn, wp)
    write0_value = evaluate(write0_fit, wn, wp)
    snm_max, power_max = float(snm_value.max()), float(power_value.max())
    if snm_max <= 0 or power_max <= 0:
        raise FitError("the fitted SNM or power is nowhere positive over the range")

    allowed = (write_value >= write_min) & (write0_value >= write0_min) & (snm_value > 0) & (power_value > 0)
    if not allowed.any():
        raise FitError(f"no pair in the range has a predicted write-1 margin of {write_min:g} mV "
                       f"and a write-0 margin of {write0_min:g} mV or more")
    ratio = numpy.where(allowed, (power_value / power_max) / numpy.where(snm_value > 0, snm_value / snm_max, 1), numpy.inf)
    index = numpy.unravel_index(numpy.argmin(ratio), ratio.shape)
    return {
        "wdrv_um": float(wn[index]), "wload_um": float(wp[index]),
        "snm_mv": float(snm_value[index]), "power_nw": float(power_value[index]),
        "write_mv": float(write_value[index]), "write0_mv": float(write0_value[index]),
        "ratio": float(ratio[index]),
        "snm_max_mv": snm_max, "power_max_nw": power_max,
        "allowed_share": float(allowed.mean()),
    }


# ------------------------------------------------------------------------------
# Grid table
# ------------------------------------------------------------------------------

def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(["" if row.get(name) is None else
                             (f"{row[name]:.6g}" if isinstance(row[name], float) else row[name]) for name in COLUMNS])


def read_table(path):
    """Rows of a grid table. Failed points keep their failure text and no values."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise FitError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise FitError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(words)}")
        row = {"failure": words[-1] or None}
        for name, word in zip(COLUMNS[:-1], words[:-1]):
            if word == "" and row["failure"] and name not in ("wdrv_um", "wload_um"):
                row[name] = None
                continue
            try:
                row[name] = float(word)
            except ValueError:
                raise FitError(f"{path}:{number}: {name} is not a number: {word!r}") from None
            if not math.isfinite(row[name]):
                raise FitError(f"{path}:{number}: {name} is not finite")
        if row["wdrv_um"] <= 0 or row["wload_um"] <= 0:
            raise FitError(f"{path}:{number}: widths must be positive")
        rows.append(row)
    if not rows:
        raise FitError(f"{path}: no grid points")
    return rows


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def width_text(width_um):
    """A width in um as the metres that the benches take."""
    return f"{width_um * 1e-6:.6g}"


def command(bench, corner, vdd, temp, pairs, jobs, out, settings=None):
    """signoff sim of one bench on the schematic cell over the widths of pairs.
    The widths sweep as a product, so pairs must be a whole grid."""
    wdrv = sorted({pair[0] for pair in pairs})
    wload = sorted({pair[1] for pair in pairs})
    if len(wdrv) * len(wload) != len(set(pairs)):
        raise FitError("the width pairs do not form a grid")
    return ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--schematic", "--samples", "0",
            "--corner", corner, "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
            "--at", "wdrv=" + ",".join(width_text(width) for width in wdrv),
            "--at", "wload=" + ",".join(width_text(width) for width in wload),
            *[word for name, value in (settings or {}).items() for word in ("--at", f"{name}={value:g}")],
            "-j", str(jobs), "--out", str(out)]


RUN_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<settings>(?: [A-Za-z_]\w*=[^\s:,]+)+): (?P<rest>.*)$")
SETTING = re.compile(r"([A-Za-z_]\w*)=([^\s:,]+)")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S*)$")


def parse_output(text, bench, name, pairs):
    """The figure name of bench at each width pair, from the lines that signoff
    sim prints. Returns {pair: value} and {pair: failure text} for the runs that
    failed. A missing pair, a pair printed twice, or a garbled or missing figure
    in a run that printed figures raises FitError."""
    pairs = [(round(wdrv, 6), round(wload, 6)) for wdrv, wload in pairs]
    values, failures = {}, {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        settings = dict(SETTING.findall(match["settings"]))
        try:
            pair = (round(float(settings["wdrv"]) * 1e6, 6), round(float(settings["wload"]) * 1e6, 6))
        except (KeyError, ValueError):
            raise FitError(f"{bench}: no widths in {line.strip()[:120]!r}") from None
        if pair not in pairs:
            raise FitError(f"{bench}: a run at widths {pair} um that was not asked for")
        if pair in values or pair in failures:
            raise FitError(f"{bench}: widths {pair} um printed twice")

        rest = match["rest"].strip()
        figures = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if not any(figures):
            failures[pair] = f"{bench}: {rest}"
            continue
        if not all(figures):
            raise FitError(f"{bench}: garbled figures at widths {pair} um: {rest[:120]!r}")
        found = dict(figure.groups() for figure in figures)
        if name not in found:
            raise FitError(f"{bench}: no {name} at widths {pair} um")
        try:
            value = float(found[name])
        except ValueError:
            raise FitError(f"{bench}: {name} at widths {pair} um is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{bench}: {name} at widths {pair} um is not finite")
        values[pair] = value
    missing = [pair for pair in pairs if pair not in values and pair not in failures]
    if missing:
        raise FitError(f"{bench}: signoff sim printed no result for {len(missing)} of {len(pairs)} width pairs, "
                       f"first {missing[0]} um")
    return values, failures


def run_bench(key, pairs, temp, jobs, out):
    """Run one measurement over pairs and return its values and failures."""
    bench, name, corner, vdd, fixed_temp, settings = MEASUREMENTS[key]
    arguments = command(bench, corner, vdd, temp if fixed_temp is None else fixed_temp, pairs, jobs, out, settings)
    try:
        result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise FitError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise FitError(f"{bench}: signoff sim timed out after {TIMEOUT_S} s") from None
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        raise FitError(f"{bench}: signoff sim failed: {last[0][:160]}")
    values, failures = parse_output(result.stdout, bench, name, pairs)
    if result.returncode == 1 and not failures:
        raise FitError(f"{bench}: signoff sim exited 1 and no run failed")
    return values, failures


def simulate(folder, pairs, temp, jobs):
    """Rows of SNM, hold power and both write margins for every pair. A pair
    that fails in any bench keeps its failure and the figures that were measured."""
    rows = {pair: {"wdrv_um": pair[0], "wload_um": pair[1], **{key: None for key in FIGURES},
                   "failure": None} for pair in pairs}
    for key in FIGURES:
        values, failures = run_bench(key, pairs, temp, jobs, folder / MEASUREMENTS[key][0])
        for pair, row in rows.items():
            pair = (round(pair[0], 6), round(pair[1], 6))
            if pair in values:
                row[key] = values[pair]
            else:
                text = failures[pair].replace(",", ";")
                row["failure"] = text if row["failure"] is None else f"{row['failure']}; {text}"
    return [rows[pair] for pair in pairs]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def matrix_text(name, coefficients, unit):
    lines = [f"{name} coefficients a_ij ({unit}, widths in um; row i is the power of Wn, column j of Wp)"]
    lines.append("          " + "".join(f"{'Wp^' + str(j):>14}" for j in range(3)))
    for i in range(3):
        lines.append(f"  Wn^{i}    " + "".join(f"{coefficients[i][j]:14.5g}" for j in range(3)))
    return lines


def table_text(rows):
    lines = [f"{'wdrv um':>8} {'wload um':>9} {'SNM mV':>9} {'power nW':>10} {'write1 mV':>10} {'write0 mV':>10}  failure"]
    for row in rows:
        cells = [f"{row[name]:.1f}" if row[name] is not None else "-" for name in FIGURES]
        if row["power_nw"] is not None:
            cells[1] = f"{row['power_nw']:.2f}"
        lines.append(f"{row['wdrv_um']:8.3f} {row['wload_um']:9.3f} {cells[0]:>9} {cells[1]:>10} {cells[2]:>10} "
                     f"{cells[3]:>10}  {row['failure'] or ''}")
    return lines


def fit_all(rows, write_min, write0_min):
    good = [row for row in rows if row["failure"] is None]
    if len(good) < 9:
        raise FitError(f"only {len(good)} of {len(rows)} grid points simulated, 9 needed")
    wn = [row["wdrv_um"] for row in good]
    wp = [row["wload_um"] for row in good]
    fits = {name: fit_surface(wn, wp, [row[name] for row in good]) for name in FIGURES}
    pick = choose(fits["snm_mv"], fits["power_nw"], fits["write_mv"], fits["write0_mv"],
                  (min(wn), max(wn)), (min(wp), max(wp)), write_min, write0_min)
    residuals = {name: float(numpy.sqrt(numpy.mean((evaluate(fits[name], wn, wp) - [row[name] for row in good]) ** 2)))
                 for name in fits}
    return fits, pick, residuals


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m twiline.fit", description="Fit the cell widths of Twiline.")
    parser.add_argument("--temp", required=True, help="temperature of the SNM and power runs, in C")
    parser.add_argument("--write-min", default=str(WRITE_MIN_MV),
                        help=f"least predicted write-1 margin in mV (default {WRITE_MIN_MV:g})")
    parser.add_argument("--write0-min", default=str(WRITE0_MIN_MV),
                        help=f"least predicted write-0 margin in mV (default {WRITE0_MIN_MV:g})")
    parser.add_argument("--jobs", default=str(JOBS), help=f"ngspice runs at once (default {JOBS}, at most {MAX_JOBS})")
    args = parser.parse_args(argv)
    try:
        args.temp = float(args.temp)
        args.write_min = float(args.write_min)
        args.write0_min = float(args.write0_min)
        args.jobs = int(args.jobs)
    except ValueError:
        parser.error("--temp, --write-min and --write0-min take numbers, --jobs a whole number")
    if not (math.isfinite(args.write_min) and math.isfinite(args.write0_min)):
        parser.error("--write-min and --write0-min must be finite")
    if not (math.isfinite(args.temp) and TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]):
        parser.error(f"--temp must lie from {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie from 1 to {MAX_JOBS}")
    return args


def conditions(temp, write_min, write0_min):
    """Header lines that name each run of the record."""
    lines = [f"Each figure is from signoff sim {CONFIG.relative_to(ROOT)} BENCH --schematic --samples 0 --corner C",
             "--at vdd=V --at temp=T, with the widths in metres as wdrv and wload, on the schematic cell",
             "with nominal devices.", "",
             f"  {'figure':<10} {'bench':<12} {'printed as':<22} {'corner':<7} {'VDD':>6} {'temp':>7}  more"]
    for key, (bench, name, corner, vdd, fixed_temp, settings) in MEASUREMENTS.items():
        at = temp if fixed_temp is None else fixed_temp
        more = " ".join(f"{setting}={value:g}" for setting, value in settings.items())
        lines.append(f"  {key.split('_')[0]:<10} {bench:<12} {name:<22} {corner:<7} {vdd:4.2f} V {at:5g} C  {more}".rstrip())
    return lines + ["",
                    "snm is the read SNM and power the hold power of the worse stored state. write is the write-1",
                    "margin (Q 2.5 ns after the wordline edge minus the P2/N3 trip point) and write0 the write-0",
                    "margin (the trip point minus Q at the same instant, loop closed), both with the wordline at",
                    f"{WRITE_BOOST:g} x VDD. Pairs are allowed where the fitted write-1 margin is at least {write_min:g} mV",
                    f"and the fitted write-0 margin at least {write0_min:g} mV.", ""]


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    label = f"{args.temp:g}C"
    folder = ROOT / "build" / "fit" / label
    record_path = ROOT / "results" / f"fit_{label}.txt"
    record = [f"Twiline cell width fit at {args.temp:g} C",
              f"Generated by python3 -m twiline.fit --temp {args.temp:g}; do not edit.", "",
              *conditions(args.temp, args.write_min, args.write0_min)]
    status = 0
    try:
        grid = [(wdrv, wload) for wdrv in WDRV_UM for wload in WLOAD_UM]
        rows = simulate(folder / "grid", grid, args.temp, args.jobs)
        write_table(folder / "grid.csv", rows)
        rows = read_table(folder / "grid.csv")
        record += ["1 Grid", *table_text(rows), ""]
        failed = [row for row in rows if row["failure"]]
        if failed:
            print(f"fit: {len(failed)} of {len(rows)} grid points failed", file=sys.stderr)

        fits, pick, residuals = fit_all(rows, args.write_min, args.write0_min)
        record += ["2 Fitted surfaces"]
        titles = {"snm_mv": "SNM", "power_nw": "POWER", "write_mv": "write-1 margin", "write0_mv": "write-0 margin"}
        for name, unit in (("snm_mv", "mV"), ("power_nw", "nW"), ("write_mv", "mV"), ("write0_mv", "mV")):
            record += matrix_text(titles[name], fits[name], unit)
            record += [f"  rms residual {residuals[name]:.3g} {unit}", ""]

        record += ["3 Chosen pair",
                   f"  wdrv  = {pick['wdrv_um']:.3f} um (N3, N5)",
                   f"  wload = {pick['wload_um']:.3f} um (P2, P4)",
                   f"  normalized power/SNM = {pick['ratio']:.4f} (maxima {pick['power_max_nw']:.3f} nW, {pick['snm_max_mv']:.1f} mV)",
                   f"  share of the range allowed by the write margins = {pick['allowed_share']:.2f}", ""]

        chosen = (round(pick["wdrv_um"], 3), round(pick["wload_um"], 3))
        check = simulate(folder / "check", [chosen], args.temp, 1)[0]
        record += ["4 Fit against simulation at the chosen pair",
                   f"{'figure':>16} {'fit':>10} {'simulated':>10}"]
        for name in FIGURES:
            simulated = "failed" if check[name] is None else f"{check[name]:.2f}"
            record.append(f"{name.replace('_', ' '):>16} {pick[name]:10.2f} {simulated:>10}")
        if check["failure"]:
            record.append(f"  re-simulation failed: {check['failure']}")
            status = 1
    except FitError as error:
        record += ["FAILED", f"  {error}"]
        print(f"fit: {error}", file=sys.stderr)
        status = 1

    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text("\n".join(record) + "\n")
    print("\n".join(record))
    print(f"record written to {record_path.relative_to(ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
