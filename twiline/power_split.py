# ==============================================================================
# power_split.py  Analog power split by block supply
# ==============================================================================
"""Rerun a finished power bench with each block on a supply of its own.

The power bench's run folder holds the deck (run.sp) and the cells with the
extracted column pairs, tile and cell (cells.spice). Extraction keeps the
schematic's instance and net names, so every device that draws from VDD can be
put on the supply of its block. The copy runs the same program, and the parts
must add up to the bench's own figure.

Usage: python3 -m twiline.power_split RUN_FOLDER --out FOLDER
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# Groups of the drawn column pairs and tile
COLUMN_GROUPS = ("sa", "loop", "pre", "wdrv", "cell")

# One supply a line driver, by the buffer's instance name
LINE_GROUPS = {"SAE": "line_sae", "PRE_N": "line_pre_n", "WE": "line_we", "LO": "line_lo",
               "WLEN": "line_wlen", "DIN": "line_din", "A": "line_address"}

ROW_GROUP = "row"
CELL_GROUP = "cell"

TABLE = (("sa", "SAs"),
         ("loop", "Loop-gate drivers and lines"),
         ("pre", "Precharge"),
         ("wdrv", "Write drivers, bitline part"),
         ("line_sae", "Line driver and line, sae"),
         ("line_pre_n", "Line driver and line, pre_n"),
         ("line_we", "Line driver and line, we"),
         ("line_lo", "Line driver and line, lo"),
         ("line_wlen", "Line driver and line, wlen"),
         ("line_din", "Line drivers and lines, din (16)"),
         ("line_address", "Line drivers and lines, address (4)"),
         ("row", "Decoder, boost and wordlines"),
         ("cell", "Cells"),
         ("rest", "Wells and wire to VDD"),
         ("vref", "VREF source"))

GROUPS = tuple(key for key, _ in TABLE if key not in ("rest", "vref"))

# Relative difference allowed between the sum of the parts and the bench figure
TOLERANCE = 0.01

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class SplitError(Exception):
    """A run folder, netlist or result that can't be split or read."""


def supply(group):
    return f"VDD_{group.upper()}"


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def join_lines(text):
    """Netlist lines with continuation lines joined to their first line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    """Indices of the .subckt line and of its .ends line."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise SplitError(f"subcircuit {name} not found")


def widen_ports(line, supplies):
    """Subcircuit or instance line with supplies put between VDD and VSS."""
    pattern = r"\bVDD VSS\b"
    if len(re.findall(pattern, line)) != 1:
        raise SplitError(f"no single 'VDD VSS' in: {line[:80]}")
    return re.sub(pattern, "VDD " + " ".join(supplies) + " VSS", line)


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

def classify(nets):
    """Group of a drawn device from its drain, gate and source nets."""
    drain, gate, source = nets
    names = [net.lower() for net in nets]
    if gate == "SAE" or any("xsa_" in net for net in names):
        return "sa"
    if gate == "LO" or any(net.endswith("_lo_n") or net.startswith("lc") for net in names):
        return "loop"
    if any(net.endswith(("_pu_n", "_din_n")) for net in names):
        return "wdrv"
    if gate == "PRE_N":
        return "pre"
    if any(net.startswith(("q_", "qb_", "xcell_")) for net in names):
        return "cell"
    raise SplitError(f"device on VDD with nets {drain} {gate} {source} fits no group")


def split_drawn(lines, name, counts):
    """Move the drain and source of every drawn MOS on VDD to its group."""
    start, end = subckt_span(lines, name)
    lines[start] = widen_ports(lines[start], [supply(g) for g in COLUMN_GROUPS])
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            continue
        drain, gate, source = words[1:4]
        if "VDD" not in (drain, source):
            continue
        group = classify((drain, gate, source))
        for position in (1, 3):
            if words[position] == "VDD":
                words[position] = supply(group)
        lines[index] = " ".join(words)
        counts[group] = counts.get(group, 0) + 1


def split_line_drivers(lines):
    """One supply a line driver, from the buffer's instance name."""
    start, end = subckt_span(lines, "twiline_linedrv")
    supplies = [supply(g) for g in dict.fromkeys(LINE_GROUPS.values())]
    header = lines[start]
    if not header.rstrip().endswith("VDD VSS"):
        raise SplitError("twiline_linedrv does not end its ports with VDD VSS")
    lines[start] = header.rstrip()[:-len("VDD VSS")] + " ".join(supplies) + " VSS"
    found = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        line = re.match(r"X(SAE|PRE_N|WLEN|WE|LO|A|DIN)\d*$", words[0], re.IGNORECASE)
        if not line or "VDD" not in words:
            raise SplitError(f"line driver {words[0]} fits no line")
        group = LINE_GROUPS[line.group(1).upper()]
        words[words.index("VDD")] = supply(group)
        lines[index] = " ".join(words)
        found.add(group)
    missing = set(LINE_GROUPS.values()) - found
    if missing:
        raise SplitError(f"no line driver for {', '.join(sorted(missing))}")
    return supplies


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def macro_name(lines):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xmacro":
            return words[-1]
    raise SplitError("no Xmacro instance in the deck")


def split_macro(lines, line_supplies):
    """Connect the macro's blocks to their supplies and the top to sources."""
    name = macro_name(lines)
    start, end = subckt_span(lines, name)
    column_supplies = [supply(g) for g in COLUMN_GROUPS]
    every = column_supplies + line_supplies + [supply(ROW_GROUP)]
    lines[start] = widen_ports(lines[start], list(dict.fromkeys(every)))
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or "VDD" not in words:
            continue
        block = words[-1]
        if block == "twiline_linedrv":
            lines[index] = lines[index].replace(" VDD VSS ", " " + " ".join(line_supplies) + " VSS ")
        elif block == "twiline_rowdec":
            lines[index] = lines[index].replace(" VDD VSS ", f" {supply(ROW_GROUP)} VSS ")
        elif block.startswith("twiline_array"):
            lines[index] = lines[index].replace(" VDD VSS ", f" {supply(CELL_GROUP)} VSS ")
        elif block in ("twiline_tile", "twiline_column_pair"):
            lines[index] = widen_ports(lines[index], column_supplies)
        else:
            raise SplitError(f"macro instance {words[0]} of {block} on VDD fits no group")

    sources = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xmacro":
            if words[-3:-1] != ["vdd", "0"]:
                raise SplitError("Xmacro does not end with vdd 0")
            top = [s.lower() for s in dict.fromkeys(every)]
            lines[index] = " ".join(words[:-2] + top + words[-2:])
            sources = [f"V{s} {s} 0 {{vdd}}" for s in top]
    return sources


def window(text):
    match = re.search(r"meas tran supply\s+avg i\(vdd\)\s+from=(\S+)\s+to=(\S+)", text)
    if not match:
        raise SplitError("the deck has no averaging window on i(vdd)")
    return match.group(1), match.group(2)


def control(text):
    """Control block that prints every supply's share over the bench's window."""
    tran = re.search(r"^tran .*$", text, re.MULTILINE)
    done = re.search(r"^meas tran done_level .*$", text, re.MULTILINE)
    errors = re.search(r"^meas tran errors_level .*$", text, re.MULTILINE)
    if not (tran and done and errors):
        raise SplitError("the deck lacks its tran, done or error measure")
    start, stop = window(text)
    names = {g: supply(g).lower() for g in COLUMN_GROUPS + (ROW_GROUP,)}
    names.update({g: supply(g).lower() for g in LINE_GROUPS.values()})
    names["rest"] = "vdd"
    saves = " ".join(f"i(v{names[g]})" if g != "rest" else "i(vdd)" for g in names)
    out = [".control", f"save v(report) i(vrefs) {saves}", "set xtrtol=7", tran.group(0),
           "let done_level = -1", "let errors_level = -1", "let reference = 1",
           done.group(0), errors.group(0),
           f"meas tran reference avg i(vrefs) from={start} to={stop}"]
    for group, net in names.items():
        source = "vdd" if group == "rest" else f"v{net}"
        out.append(f"let part_{group} = 1")
        out.append(f"meas tran part_{group} avg i({source}) from={start} to={stop}")
        out.append(f"let split_{group}_uw = -part_{group} * $&vsup * 1e6")
        out.append(f'echo "split_{group}_uw = $&split_{group}_uw"')
    out += ["let split_vref_uw = -reference * ($&vsup - 0.15) * 1e6",
            'echo "split_vref_uw = $&split_vref_uw"',
            "let done = floor(done_level * 127 + 0.5)",
            "let bit_errors = floor(errors_level * 127 + 0.5)",
            'echo "split_done = $&done"',
            'echo "split_bit_errors = $&bit_errors"',
            ".endc"]
    return out


def split_deck(deck_text, cells_text, cosim):
    """The deck and cells of the split run, and the drawn device counts."""
    cells = join_lines(cells_text)
    counts = {}
    for name in ("twiline_tile", "twiline_column_pair"):
        split_drawn(cells, name, counts)
    line_supplies = split_line_drivers(cells)

    deck = join_lines(deck_text)
    sources = split_macro(deck, line_supplies)
    begin = next(i for i, line in enumerate(deck) if line.strip().lower() == ".control")
    end = next(i for i, line in enumerate(deck) if line.strip().lower() == ".endc")
    deck[begin:end + 1] = sources + control("\n".join(deck[begin:end + 1]))
    deck = [re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["{cosim}"]', line) for line in deck]
    return "\n".join(deck) + "\n", "\n".join(cells) + "\n", counts


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise SplitError(f"{name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise SplitError(f"{name} is not a number: {values[0]}") from None


def parts(text):
    """Each group's power (uW) from the split run's log."""
    if figure(text, "split_done") != 1 or figure(text, "split_bit_errors") != 0:
        raise SplitError("the split run did not finish its program without bit errors")
    return {key: figure(text, f"split_{key}_uw") for key, _ in TABLE}


def check(values, bench_uw, tolerance=TOLERANCE):
    """Sum of the parts, which must be within tolerance of the bench figure."""
    total = sum(values.values())
    if bench_uw <= 0 or abs(total - bench_uw) > tolerance * bench_uw:
        raise SplitError(f"parts add up to {total:.2f} uW against {bench_uw:.2f} uW of the bench")
    return total


def table(values, bench_uw, total):
    width = max(len(label) for _, label in TABLE)
    rows = [f"{label:<{width}}  {values[key]:8.2f}" for key, label in TABLE]
    rows.append(f"{'Sum of the parts':<{width}}  {total:8.2f}")
    rows.append(f"{'Power bench, net':<{width}}  {bench_uw:8.2f}")
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="power bench run folder (spec/power/CORNER)")
    parser.add_argument("--out", type=Path, required=True, help="folder of the split run")
    args = parser.parse_args(argv)

    try:
        deck_text = (args.run / "run.sp").read_text()
        cells_text = (args.run / "cells.spice").read_text()
        bench_uw = figure((args.run / "run.log").read_text(), "analog_power_uw")
        cosim = next(args.run.glob("cosim*")).resolve()
    except (OSError, StopIteration) as error:
        raise SplitError(f"incomplete run folder {args.run}: {error}") from None

    deck, cells, counts = split_deck(deck_text, cells_text, cosim)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "run.sp").write_text(deck)
    (args.out / "cells.spice").write_text(cells)

    # The run folder's spice folder holds the simulator's init file.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((args.run / "../../../spice").resolve()))
    with open(args.out / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log,
                       stderr=subprocess.STDOUT, env=environment, check=False)
    values = parts((args.out / "run.log").read_text())
    total = check(values, bench_uw)
    text = table(values, bench_uw, total)
    (args.out / "split.txt").write_text(text)
    print("drawn devices moved: " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"Error: {error}")
