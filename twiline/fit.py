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
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from twiline import snm as snm_measure

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "twiline_cell.spice"
PRECHARGE = ROOT / "cells" / "twiline_precharge.spice"

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

WDRV_UM = (0.30, 0.45, 0.60, 0.80, 1.00)
WLOAD_UM = (0.15, 0.20, 0.30, 0.45, 0.60)
MESH = 101
JOBS = 3
TIMEOUT_S = 600

SNM_CORNER = ("ss", 1.08)
POWER_CORNER = ("ff", 1.32)
WRITE_CORNER = ("ss", 1.08, -40.0)
WRITE_BOOST = 1.20
WRITE_MIN_MV = 100.0

TEMP_RANGE = (-40.0, 125.0)
COLUMNS = ("wdrv_um", "wload_um", "snm_mv", "power_nw", "write_mv", "failure")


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


def choose(snm_fit, power_fit, write_fit, wn_range, wp_range, write_min, mesh=MESH):
    """Mesh point with the least normalized power/SNM among those whose write
    margin holds. Returns a dict of the pair, predictions and the maxima used."""
    wn, wp = numpy.meshgrid(numpy.linspace(*wn_range, mesh), numpy.linspace(*wp_range, mesh), indexing="ij")
    snm_value = evaluate(snm_fit, wn, wp)
    power_value = evaluate(power_fit, wn, wp)
    write_value = evaluate(write_fit, wn, wp)
    snm_max, power_max = float(snm_value.max()), float(power_value.max())
    if snm_max <= 0 or power_max <= 0:
        raise FitError("the fitted SNM or power is nowhere positive over the range")

    allowed = (write_value >= write_min) & (snm_value > 0) & (power_value > 0)
    if not allowed.any():
        raise FitError(f"no pair in the range has a predicted write-1 margin of {write_min:g} mV or more")
    ratio = numpy.where(allowed, (power_value / power_max) / numpy.where(snm_value > 0, snm_value / snm_max, 1), numpy.inf)
    index = numpy.unravel_index(numpy.argmin(ratio), ratio.shape)
    return {
        "wdrv_um": float(wn[index]), "wload_um": float(wp[index]),
        "snm_mv": float(snm_value[index]), "power_nw": float(power_value[index]),
        "write_mv": float(write_value[index]), "ratio": float(ratio[index]),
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
        row = {"failure": words[5] or None}
        for name, word in zip(COLUMNS[:5], words[:5]):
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
# Decks
# ------------------------------------------------------------------------------

def header(process, vdd, temp):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return (f"* twiline fit point\n"
            f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".option method=gear reltol=1e-4\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            f".include {CELL}\n"
            f".include {PRECHARGE}\n")


def snm_deck(wdrv, wload, temp):
    process, vdd = SNM_CORNER
    return header(process, vdd, temp) + f"""
VDD  vdd 0 {{vdd}}
VWL  wls 0 {{vdd}}
RWL  wls wl 300
VBL  bls 0 {{vdd}}
RBL  bls bl 300
VLC  lcs 0 {{vdd}}
RLC  lcs lc 300
VLCN lcns 0 0
RLCN lcns lcn 300
Xcell bl wl lc lcn q qb vdd 0 twiline_cell wdrv={wdrv}u wload={wload}u
VQ   qs 0 0
RQ   qs q 1m
VQB  qbs 0 0
RQB  qbs qb 1e12
.csparam vsup={{vdd}}
.control
set wr_singlescale
set wr_vecnames
dc VQ 0 $&vsup 2m
wrdata {snm_measure.FORWARD_FILE} v(qb)
alter RQ 1e12
alter RQB 1m
dc VQB 0 $&vsup 2m
wrdata {snm_measure.BACKWARD_FILE} v(q)
.endc
.end
"""


def power_deck(wdrv, wload, temp):
    process, vdd = POWER_CORNER
    return header(process, vdd, temp) + f"""
VDD0  vdd0 0 {{vdd}}
VDD1  vdd1 0 {{vdd}}
VLOW  lows 0 0
RWL   lows wl 300
RPRE  lows pre_n 300
RLCN  lows lcn 300
RLC0  vdd0 lc0 300
RLC1  vdd1 lc1 300
Xpre0  bl0 pre_n vdd0 twiline_precharge
Xcell0 bl0 wl lc0 lcn q0 qb0 vdd0 0 twiline_cell wdrv={wdrv}u wload={wload}u
Xpre1  bl1 pre_n vdd1 twiline_precharge
Xcell1 bl1 wl lc1 lcn q1 qb1 vdd1 0 twiline_cell wdrv={wdrv}u wload={wload}u
.ic v(q0)=0 v(qb0)={{vdd}} v(q1)={{vdd}} v(qb1)=0
.csparam vsup={{vdd}}
.control
save v(q0) v(q1) i(vdd0) i(vdd1)
tran 100p 200n
meas tran q0_end find v(q0) at=200n
meas tran q1_end find v(q1) at=200n
meas tran i0 avg i(vdd0) from=150n to=200n
meas tran i1 avg i(vdd1) from=150n to=200n
if q0_end > 0.1 * $&vsup
  echo "Error: the cell storing 0 lost its state"
end
if q1_end < 0.9 * $&vsup
  echo "Error: the cell storing 1 lost its state"
end
let p0 = -i0 * $&vsup * 1e9
let p1 = -i1 * $&vsup * 1e9
let worst = (p0 + p1 + abs(p0 - p1)) / 2
echo "power_nw = $&worst"
.endc
.end
"""


def write_deck(wdrv, wload):
    process, vdd, temp = WRITE_CORNER
    boosted = WRITE_BOOST * vdd
    return header(process, vdd, temp) + f"""
VDD   vdd  0 {{vdd}}
VWL   wls  0 PWL(0 0 0.975n 0 1.025n {boosted:.4f})
RWL   wls  wl 300
VLC   lcs  0 PWL(0 {{vdd}} 0.975n {{vdd}} 1.025n 0)
RLC   lcs  lc 300
VLCN  lcns 0 PWL(0 0 0.975n 0 1.025n {{vdd}})
RLCN  lcns lcn 300
VBL   bls  0 {{vdd}}
RBL   bls  bl 300
CBL   bl   0 20f
Xcell bl wl lc lcn q qb vdd 0 twiline_cell wdrv={wdrv}u wload={wload}u
VQF   qfs 0 0
RQF   qfs q 1e12
.ic v(q)=0 v(qb)={{vdd}}
.csparam vsup={{vdd}}
.control
save v(q) v(qb)
tran 5p 4n
meas tran q_edge2 find v(q) at=3.5n
let q_edge2_mv = q_edge2 * 1000
set q_edge2_mv = $&q_edge2_mv
alter RQF 1m
dc VQF 0 $&vsup 1m
meas dc trip when v(qb)=v(q)
let margin = $q_edge2_mv - trip * 1000
echo "write_mv = $&margin"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

LOG_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|failed!|unable to open", re.I | re.M)


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise FitError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def figure(text, name):
    """The value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FitError(f"{name}: printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{name}: not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name}: not finite")
    return value


def simulate(folder, deck):
    """Run one deck in its own folder and return the log text."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise FitError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise FitError(f"{folder.name}: ngspice timed out after {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    errors = LOG_ERROR.findall(text)
    if result.returncode != 0 or errors:
        line = next((line.strip() for line in text.splitlines() if LOG_ERROR.search(line)), f"exit {result.returncode}")
        raise FitError(f"{folder.name}: {line[:160]}")
    return text


def point(folder, wdrv, wload, temp):
    """SNM, hold power and write margin of one width pair; failures are kept."""
    row = {"wdrv_um": wdrv, "wload_um": wload, "snm_mv": None, "power_nw": None, "write_mv": None, "failure": None}
    name = f"wdrv{wdrv:.3f}_wload{wload:.3f}"
    try:
        simulate(folder / name / "snm", snm_deck(wdrv, wload, temp))
        row["snm_mv"] = snm_measure.read_snm(folder / name / "snm") * 1000
        row["power_nw"] = figure(simulate(folder / name / "power", power_deck(wdrv, wload, temp)), "power_nw")
        row["write_mv"] = figure(simulate(folder / name / "write", write_deck(wdrv, wload)), "write_mv")
    except (FitError, snm_measure.CurveError) as error:
        row["failure"] = str(error).replace(",", ";")
    return row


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
    lines = [f"{'wdrv um':>8} {'wload um':>9} {'SNM mV':>9} {'power nW':>10} {'write mV':>9}  failure"]
    for row in rows:
        cells = [f"{row[name]:.1f}" if row[name] is not None else "-" for name in ("snm_mv", "power_nw", "write_mv")]
        if row["power_nw"] is not None:
            cells[1] = f"{row['power_nw']:.2f}"
        lines.append(f"{row['wdrv_um']:8.3f} {row['wload_um']:9.3f} {cells[0]:>9} {cells[1]:>10} {cells[2]:>9}  {row['failure'] or ''}")
    return lines


def fit_all(rows, write_min):
    good = [row for row in rows if row["failure"] is None]
    if len(good) < 9:
        raise FitError(f"only {len(good)} of {len(rows)} grid points simulated, 9 needed")
    wn = [row["wdrv_um"] for row in good]
    wp = [row["wload_um"] for row in good]
    fits = {name: fit_surface(wn, wp, [row[name] for row in good]) for name in ("snm_mv", "power_nw", "write_mv")}
    pick = choose(fits["snm_mv"], fits["power_nw"], fits["write_mv"], (min(wn), max(wn)), (min(wp), max(wp)), write_min)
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
    parser.add_argument("--jobs", default=str(JOBS), help=f"ngspice runs at once, at most {JOBS}")
    args = parser.parse_args(argv)
    try:
        args.temp = float(args.temp)
        args.write_min = float(args.write_min)
        args.jobs = int(args.jobs)
    except ValueError:
        parser.error("--temp and --write-min take numbers, --jobs a whole number")
    if not (math.isfinite(args.temp) and TEMP_RANGE[0] <= args.temp <= TEMP_RANGE[1]):
        parser.error(f"--temp must lie from {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must lie from 1 to {JOBS}")
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    if "PDK_ROOT" not in os.environ:
        print("fit: PDK_ROOT is not set", file=sys.stderr)
        return 2
    label = f"{args.temp:g}C"
    folder = ROOT / "build" / "fit" / label
    record_path = ROOT / "results" / f"fit_{label}.txt"
    record = [f"Twiline cell width fit at {args.temp:g} C",
              f"Generated by python3 -m twiline.fit --temp {args.temp:g}; do not edit.", "",
              f"read SNM at {SNM_CORNER[0]}, {SNM_CORNER[1]} V, {args.temp:g} C, nominal devices",
              f"hold power (worst stored state) at {POWER_CORNER[0]}, {POWER_CORNER[1]} V, {args.temp:g} C",
              f"write-1 margin at {WRITE_CORNER[0]}, {WRITE_CORNER[1]} V, {WRITE_CORNER[2]:g} C, "
              f"wordline at {WRITE_BOOST:g} x VDD, Q at 2.5 ns minus the P2/N3 trip point",
              f"pairs allowed where the fitted write-1 margin is at least {args.write_min:g} mV", ""]
    status = 0
    try:
        grid = [(wdrv, wload) for wdrv in WDRV_UM for wload in WLOAD_UM]
        with ThreadPoolExecutor(args.jobs) as pool:
            rows = list(pool.map(lambda pair: point(folder / "grid", *pair, args.temp), grid))
        write_table(folder / "grid.csv", rows)
        rows = read_table(folder / "grid.csv")
        record += ["1 Grid", *table_text(rows), ""]
        failed = [row for row in rows if row["failure"]]
        if failed:
            print(f"fit: {len(failed)} of {len(rows)} grid points failed", file=sys.stderr)

        fits, pick, residuals = fit_all(rows, args.write_min)
        record += ["2 Fitted surfaces"]
        for name, unit in (("snm_mv", "mV"), ("power_nw", "nW"), ("write_mv", "mV")):
            record += matrix_text(name.split("_")[0].upper() if name != "write_mv" else "write-1 margin", fits[name], unit)
            record += [f"  rms residual {residuals[name]:.3g} {unit}", ""]

        record += ["3 Chosen pair",
                   f"  wdrv  = {pick['wdrv_um']:.3f} um (N3, N5)",
                   f"  wload = {pick['wload_um']:.3f} um (P2, P4)",
                   f"  normalized power/SNM = {pick['ratio']:.4f} (maxima {pick['power_max_nw']:.3f} nW, {pick['snm_max_mv']:.1f} mV)",
                   f"  share of the range allowed by the write-1 margin = {pick['allowed_share']:.2f}", ""]

        check = point(folder / "check", round(pick["wdrv_um"], 3), round(pick["wload_um"], 3), args.temp)
        record += ["4 Fit against simulation at the chosen pair",
                   f"{'figure':>16} {'fit':>10} {'simulated':>10}"]
        for name, unit in (("snm_mv", "mV"), ("power_nw", "nW"), ("write_mv", "mV")):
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
