# ==============================================================================
# datasheet.py  Twiline datasheet from the sign-off run's tables
# ==============================================================================
"""Types out doc/datasheet.rst from a sign-off run (spec/table.md and
spec/values.csv of signoff run signoff/twiline.toml and signoff/tile.toml),
the model bench's log in that run and the recorded results.

Usage: python3 scripts/datasheet.py [--run build/signoff] [--revision REV]
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NETLISTS = ("extracted cell, column pairs and tile, with the decoder, boost, line drivers "
            "and load cells as schematics")


class DatasheetError(Exception):
    """A missing or unreadable input."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of a signoff table.md as dictionaries."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff run on the configuration first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, the header {len(head)}")
        rows.append(dict(zip(head, cells)))
    return rows


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff run on the configuration first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def value(values, row, where=None):
    """One value of a row, at a place whose text starts with `where`."""
    found = [item for item in values.get(row, []) if where is None or item[0].startswith(where)]
    if not found:
        raise DatasheetError(f"no value of row {row}" + (f" at {where}" if where else ""))
    return found[0][1]


def worst(values, row, pick=max):
    items = values.get(row)
    if not items:
        raise DatasheetError(f"no value of row {row}")
    return pick(items, key=lambda item: item[1])


def model_log(run, corner="tt"):
    logs = sorted((run / "twiline" / "spec" / "model").glob(f"{corner}*/command.log"))
    if not logs:
        raise DatasheetError(f"the model bench's log at {corner} is missing from the run")
    text = logs[0].read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    parameters = dict(re.findall(r"^parameter (\w+)\s+(\S+)$", text, re.M))
    if "model_power_uw" not in figures or not parameters:
        raise DatasheetError(f"{logs[0]} holds no model figures")
    return figures, parameters


def power_log(run):
    logs = sorted((run / "twiline" / "spec" / "power").glob("tt*/run.log"))
    found = re.findall(r"^analog_power_drawn_uw = (\S+)$", logs[0].read_text(), re.M) if logs else []
    if len(found) != 1:
        raise DatasheetError("the power bench's drawn power at tt is missing from the run")
    return float(found[0])


def record(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        for cell in row[1:]:
            lines.append("     - " + str(cell))
    return "\n".join(lines) + "\n"


def section(number, title, body):
    heading = f"{number} {title}"
    return f"{heading}\n{'=' * len(heading)}\n\n{body.strip()}\n\n"


def fmt(number, digits=3):
    return f"{number:.{digits}g}"


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def description():
    return """
Twiline is a 256-bit static RAM macro of 16 words by 16 bits on IHP SG13G2,
with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). It holds the
defect-pixel table of an image sensor. The cell is the single-ended seven
transistor cell, whose latch loop is cut by a transmission gate during a
write, so the bitline only has to pull the storage node past the first
inverter's trip point. A read senses the precharged bitline against a
reference with one StrongARM latch a column.

An access takes four cycles of a 400 MHz clock, one access every 10 ns. A
SystemVerilog controller (rtl/twiline_ctrl.sv) drives the macro. A
real-number SystemVerilog model (model/twiline_model.sv) gives access time,
energy and leakage from block runs at the same corner.
"""


def block_diagram():
    return """
The macro holds the row decoder with its write boost, the 16 x 16 array, eight
column pairs (precharge, write driver and sense amplifier for two columns),
and the line drivers of its control, address and data pins. The controller
and the logic buffers in front of the pins are not part of the macro. The
buffers that drive the pins run from the macro's VDD. A pin held high by a
buffer on a lower supply leaves the PMOS of its line driver's first inverter
partly on, and that current adds to the hold leakage of section 8. That
figure is taken with every pin low, and no run here covers a lower logic
supply.

::

              a[3:0] wlen we lo pre_n sae din[15:0]          vref
                 |                  |                           |
          +------v------+    +------v---------------------------v-----+
          | line drivers|--->| 8 column pairs: precharge, write       |
          +------+------+    | driver, SA with its reference filter   |
                 |           +------^---------------------|-----------+
          +------v------+           | bl, lc, lc_n        | out[15:0]
          | row decoder |  wl  +----+--------------+      v
          | write boost |----->| 16 x 16 7T array  |   controller and
          +-------------+      +-------------------+   pin buffers

The plots of section 13 show a read of 0 and of 1, the read butterfly, the
spread of SNM and offset, the fit surface and the drawn tile.
"""


def pins():
    rows = [
        ["a[3:0]", "in", "word address, stable while wlen is high"],
        ["wlen", "in", "wordline enable, high in cycles 1 and 2 of an access"],
        ["we", "in", "write enable, with wlen on a write"],
        ["lo", "in", "loop open, cycle 1 of a write, in the columns whose din is 1"],
        ["pre_n", "in", "precharge off while high"],
        ["sae", "in", "sense enable, cycles 2 and 3 of a read"],
        ["din[15:0]", "in", "write data, stable while we is high"],
        ["out[15:0]", "out", "SA outputs, valid a decision time after sae, low while sae is low"],
        ["vref", "in", "read reference, VDD - 150 mV through 1 kOhm from outside the macro"],
        ["vdd", "supply", "macro supply, 1.08 to 1.32 V, also the supply of the logic buffers that drive the pins"],
        ["vss", "supply", "ground"],
    ]
    return ("The macro's pins are listed below. Every logic input is one inverter of the "
            "macro's own line drivers, so a minimum logic buffer drives it (sg13g2_buf_1, "
            "and sg13g2_buf_2 for sae, whose first stage is wider).\n\n"
            + list_table(["Pin", "Direction", "Function"], rows, [14, 10, 60]))


def timing(values):
    edges = [
        ["1", "0 ns", "pre_n and wlen rise; on a write, we and lo rise and the selected wordline is boosted"],
        ["2", "2.5 ns", "sae rises on a read; lo falls on a write, closing the loop while the bitline still drives"],
        ["3", "5.0 ns", "out is latched by the controller; wlen and we fall"],
        ["4", "7.5 ns", "pre_n and sae fall"],
        ["4 + 1/2", "8.75 ns", "a and din take the next access's values"],
    ]
    access_cold = value(values, "read_access", "ss temp=-40")
    access_hot = value(values, "read_access", "ss temp=125")
    text = ("The controller's four edges are listed below, counted from edge 1 of an "
            "access. The address and data move on the falling edge after a request is "
            "taken, so in normal operation they never change while a wordline is up. "
            "Once rst_n is low every controller output is known, with the clock running "
            "or stopped (precharge on, wordline, write, loop and sense off, address and "
            "data at 0). A reset in mid-access can therefore move the address while WLEN "
            "is still high, and the decoder's address latches, transparent only while "
            "WLEN is low, keep every other wordline off.\n\n"
            + list_table(["Edge", "Time", "Action"], edges, [8, 8, 70]))
    text += ("\nRead access is the time from the wordline's midpoint to a valid SA "
             "output. It is set by the clocked sae edge, so the bitline-limited access "
             "(wordline to the bitline at the reference less six sigma of offset, plus "
             "the SA's own decision) is given beside it. The figures are from the access "
             "bench of the sign-off run, " + NETLISTS + ".\n\n")
    rows = [
        ["Read access, ss, 1.08 V, -40 C", f"{access_cold:.3f} ns", "4.5 ns at most"],
        ["Read access, ss, 1.08 V, 125 C", f"{access_hot:.3f} ns", "4.5 ns at most"],
        ["Bitline signal at sae, read of 0, ss, 1.08 V",
         f"{worst(values, 'bl_at_sae', min)[1]:.0f} mV", "400 mV at least"],
        ["WLEN at the decoder input (50 ps edge) to the far wordline, ss, 1.08 V",
         f"{worst(values, 'wordline_delay')[1]:.3f} ns", "0.4 ns at most"],
    ]
    return (text + list_table(["Figure", "Value", "Limit"], rows, [50, 15, 20])
            + "\nThe wordline delay is timed from WLEN at the decoder's input, driven through "
            "300 Ohm by a 50 ps edge (rowdec bench), and the macro's WLEN line driver and the "
            "logic buffer in front of the wlen pin add their own delay to it.\n")


def electrical(table):
    rows = [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip(), row["Where"], row["Status"]]
            for row in table]
    return ("Every row of the sign-off run is listed below with its limit, its worst "
            "figure and where that occurs. Rows marked stretch gate nothing. A row "
            "simulated with any block as a schematic reads \"on the schematic\"; the "
            "drawn cell, column pairs and tile are extracted in every row that uses them, "
            "and the decoder, boost, line drivers and load cells are schematics.\n\n"
            + list_table(["Row", "Limit", "Worst", "Where", "Status"], rows, [36, 14, 12, 22, 16]))


def margins(values):
    rows = [
        ["Read SNM, mean - 3 sigma, 40 runs, 1.08 V, 125 C", f"{worst(values, 'read_snm', min)[1]:.1f} mV",
         worst(values, "read_snm", min)[0], "60 mV at least"],
        ["SA offset sigma, 40 runs", f"{worst(values, 'sa_offset')[1]:.2f} mV", worst(values, "sa_offset")[0],
         "6 mV at most"],
        ["Write-1 margin, mean - 3 sigma, 40 runs", f"{worst(values, 'write1_margin', min)[1]:.1f} mV",
         worst(values, "write1_margin", min)[0], "30 mV at least"],
        ["Write-1 margin sigma, 40 runs", f"{worst(values, 'write1_spread')[1]:.1f} mV",
         worst(values, "write1_spread")[0], "30 mV at most"],
        ["Read-0 signal at sae, mean - 3 sigma, 40 runs", f"{worst(values, 'read_signal', min)[1]:.0f} mV",
         worst(values, "read_signal", min)[0], "400 mV at least"],
        ["Read errors with VREF 36 mV off, 40 runs", f"{worst(values, 'sense_margin_read0')[1]:.0f} and "
         f"{worst(values, 'sense_margin_read1')[1]:.0f}", "ss, ff, fs", "0"],
    ]
    return ("The mismatch rows run 40 samples with fixed seeds on the extracted cell "
            "and column pair. The table gives the worst corner of each.\n\n"
            + list_table(["Figure", "Value", "Where", "Limit"], rows, [40, 14, 30, 14]))


def power(values, model, power_drawn):
    figures, parameters = model
    measured = value(values, "analog_power")
    drawn = power_drawn
    rows = [
        ["Analog power, transistors (power bench)", f"{measured:.1f} uW", NETLISTS],
        ["Analog power, model", f"{float(figures['model_power_uw']):.1f} uW", "model bench, tt"],
        ["Model energy per read", f"{float(figures['model_read_energy_fj']) / 1000:.2f} pJ", "model bench, tt"],
        ["Model energy per write", f"{float(figures['model_write_energy_fj']) / 1000:.2f} pJ", "model bench, tt"],
        ["SA energy per decision", f"{value(values, 'sa_charge'):.0f} fJ", "sa bench, extracted SA"],
    ]
    verdict = ("meets" if measured <= 300 else "misses (section 12)")
    return ("Analog power is the energy from VDD and VREF at the macro's pins over whole "
            "accesses at 100 MHz, tt, 1.2 V, 27 C. The power bench writes and reads "
            "words 15 and 0 in turn (15 AAAA, 0 AAAA, 15 5555, 0 5555, each write "
            "followed by a read), so every address line switches, every cell written "
            "flips and every read returns eight zeros. Both words are transistor cells "
            "in its netlist. The current of the controller and the pin buffers is "
            "excluded, and the macro's own line drivers are included. VREF is a bench "
            "reference whose generator is outside the macro. Its pin takes no net "
            "current over an access, because each SA's reference filter only "
            "exchanges charge with it, so its generator is not counted. The "
            f"specification's limit is 300 uW, which the macro {verdict}. The "
            "model's power, from the energies of its block runs on the same program, is "
            "given beside it. The model counts the energy drawn from VDD, and the power "
            f"bench's drawn power is {drawn:.1f} uW.\n\n"
            + list_table(["Figure", "Value", "Run"], rows, [40, 14, 40]))


def leakage(values, model_fast):
    figures, parameters = model_fast
    rows = [
        ["Hold leakage per bit, ff, 1.32 V, 125 C (leakage bench)", f"{value(values, 'hold_leakage'):.1f} nA",
         "40 nA at most (20 nA stretch)"],
    ]
    return ("Hold leakage per bit is the macro's hold current from VDD and VREF with every "
            "cell as transistors and the bitlines precharged, in the worse of all 0 and "
            "all 1, divided by 256. It is taken from a transient after the states are set."
            "\n\n" + list_table(["Figure", "Value", "Limit"], rows, [50, 16, 24])
            + "\nThe model gives " f"{float(figures['model_hold_leak_na']):.1f} nA per bit at ff, "
            "1.32 V, 125 C from the hold currents of its block runs (model bench, ff).\n")


def layout(tile_table):
    blocks = [
        ["twiline_cell", "3.80 x 4.02 um (3.32 x 3.75 um pitch)", "one cell, odd rows mirrored in y"],
        ["twiline_column_pair", "7.22 x 110.09 um", "two columns of precharge, write driver and SA"],
        ["twiline_tile", "14.78 x 124.91 um", "4 x 4 cells and the column pair of columns 14 and 15"],
    ]
    rows = [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}", row["Where"], row["Status"]]
            for row in tile_table]
    return ("A klayout.db script (layout/twiline_tile.py) draws the cell, the column pair "
            "and the tile under the kit's logic rules. The SA's input pair, cross pair and "
            "pull-ups are each one stack on its centre line in ABBA order with a dummy at "
            "each end, so the two devices of each pair share one centroid. The reference "
            "MIM (3.80 x 5.24 um) lies above the input pair. The drawn bounding boxes are "
            "listed below (make tile).\n\n"
            + list_table(["Cell", "Size", "Content"], blocks, [22, 20, 50])
            + "\nThe tile's own configuration checks DRC and LVS of every drawn block and "
            "holds these rows on the extracted layouts (signoff run signoff/tile.toml).\n\n"
            + list_table(["Row", "Limit", "Worst", "Where", "Status"], rows, [40, 14, 12, 12, 14]))


def model_agreement(values, model):
    figures, parameters = model
    rows = [[where, f"{number:.2f} %"] for where, number, unit in values.get("model_access", [])]
    if not rows:
        raise DatasheetError("no value of row model_access")
    names = [
        ("WORDLINE_DELAY_NS", "ns"), ("WORDLINE_RISE_NS", "ns"), ("SAE_LINE_DELAY_NS", "ns"),
        ("CELL_READ_CURRENT_UA", "uA"), ("BITLINE_CAP_FF", "fF"), ("CELL_BITLINE_LEAK_NA", "nA"),
        ("SA_READ0_NS", "ns"), ("SA_READ0_TAU_NS", "ns"), ("SA_READ1_NS", "ns"), ("SA_READ1_TAU_NS", "ns"),
        ("CONTROL_READ_FJ", "fJ"), ("CONTROL_WRITE_FJ", "fJ"), ("COLUMN_READ0_FJ", "fJ"),
        ("COLUMN_READ1_FJ", "fJ"), ("COLUMN_WRITE0_FJ", "fJ"), ("COLUMN_WRITE1_FJ", "fJ"),
        ("CELL_HOLD_NA", "nA"), ("COLUMN_HOLD_NA", "nA"), ("CONTROL_HOLD_NA", "nA"),
    ]
    missing = [name for name, unit in names if name not in parameters]
    if missing:
        raise DatasheetError(f"the model log lacks {missing}")
    parameter_rows = [[name, fmt(float(parameters[name]), 4), unit] for name, unit in names]
    return ("The model bench runs the block decks at each corner, derives the model's "
            "parameters, runs the model and the transistor access bench at the same "
            "corner, and prints the larger of the errors on the clock-referenced and the "
            "bitline-limited read access. The specification holds it within 15% at each "
            "corner.\n\n" + list_table(["Corner", "Error"], rows, [30, 14])
            + "\nAt tt the block runs give these parameters (model bench, tt, extracted "
            "cell, column pair, tile and SA).\n\n"
            + list_table(["Parameter", "Value", "Unit"], parameter_rows, [30, 14, 10])
            + f"\nAt tt the model gives {float(figures['model_read_access_ns']):.3f} ns of read access "
            f"against {float(figures['transistor_read_access_ns']):.3f} ns on the transistors, and "
            f"{float(figures['model_read_access_bl_ns']):.3f} ns of bitline-limited access against "
            f"{float(figures['transistor_read_access_bl_ns']):.3f} ns.\n")


def slow_clock(text):
    runs = re.findall(r"write cycle (\S+) s, read cycle (\S+) s\)\n(slowclock (\w+) .*?slow_bit_errors=(\d+)"
                      r".*?slow_bits_checked=(\d+))", text)
    if not runs:
        raise DatasheetError("results/slowclock.txt holds no finished run")
    revisions = re.findall(r"revision\s+(\w+)", text)
    if not revisions:
        raise DatasheetError("results/slowclock.txt names no revision")
    rows = [[corner, f"{float(write) * 1e6:g} us", f"{float(read) * 1e6:g} us", errors, checked]
            for write, read, _, corner, errors, checked in runs]
    return ("The first cycle of a write leaves every loop gate of the array open, and the "
            "first cycle of a read leaves the bitline floating, so both are dynamic. make "
            "slowclock stretches them at fs and ff, 125 C, and reads every word back. The "
            "runs are recorded in results/slowclock.txt, the last ones made on the circuits and "
            f"controller of revision {revisions[-1]} with the extracted cell, column pairs and tile.\n\n"
            + list_table(["Corner", "Write cycle", "Read cycle", "Bit errors", "Bits checked"], rows,
                         [10, 14, 14, 12, 14])
            + "\nA stretched read cycle of 1 us loses ones at fs, 125 C, where cells storing 0 "
            "pull the floating bitline below the reference, and 0.1 us holds. The first "
            "cycle of an access must therefore not exceed 0.1 us, which sets the lowest "
            "clock at 10 MHz. Clocks between 1 and 10 MHz were not run.\n")


def changes(values, fit_text):
    drive = re.search(r"^\s*wdrv\s*=\s*([\d.]+) um", fit_text, re.M)
    load = re.search(r"^\s*wload\s*=\s*([\d.]+) um", fit_text, re.M)
    if not (drive and load):
        raise DatasheetError("results/fit_125C.txt names no chosen pair")
    chosen = f"{float(drive.group(1)):.2f} and {float(load.group(1)):.2f} um"
    rail = value(values, "boost_rail_peak", "ss temp=-40")
    rows = [
        ["Dual-threshold assignment", "SG13G2 has one threshold voltage per device type, so power is "
         "traded against SNM by width alone."],
        ["Write boost", "The sg13_lv NMOS threshold is too high for one access device to write a 1 past "
         "the first inverter at 1.08 V, -40 C, so a write raises the selected wordline to about 1.2 x VDD "
         f"from a MIM capacitor. At 1.32 V the boosted rail peaks at {rail:.2f} V (ss, -40 C), at the "
         "1.6 V maximum that the kit's sg13_lv models set. "
         "The 1.65 V limit of the rows boost_rail_peak and boost_wordline_peak is the project's own "
         "and not the kit's rating."],
        ["Loop gate", "The transmission gate is at least twice the access width, because a read of 0 "
         "flows through the access device and the gate in series."],
        ["Reference filter", "Each SA has its own reference node, a MIM behind a poly resistor matched to "
         "the bitline, so the kick of 16 latches does not move the shared reference."],
        ["Cell widths", f"make fit TEMP=125 chooses driver and load widths of {chosen} "
         "(results/fit_125C.txt), scoring SNM at ss with nominal devices. With 40 mismatch runs at fs, "
         "1.08 V, 125 C that pair gives 81.5 mV of mean - 3 sigma, under the 90 mV stretch row, so the "
         "cell keeps 0.6 and 0.2 um (design notes 1.3)."],
    ]
    return ("The cell and its periphery are carried from a published 45 nm design "
            "(\"PVT-Tolerant 7-Transistor SRAM Optimization via Polynomial Regression\"). "
            "The changes are listed below with their reasons.\n\n"
            + list_table(["Change", "Reason"], rows, [20, 70]))


def open_items(pending_text):
    rows = []
    for line in pending_text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append([key, reason.strip()])
    return ("The items below are open in signoff/pending, each with its best figure and "
            "its recorded attempts. They are run and printed in every sign-off run.\n\n"
            + list_table(["Item", "State"], rows, [22, 70]))


def plots():
    rows = [
        ["doc/twiline_access.png", "read of 0 and of 1, word 15, column 15 (access bench, ss, 1.08 V, -40 C)"],
        ["doc/twiline_butterfly.png", "read butterfly with its largest square (snm bench, fs, 1.08 V, 125 C)"],
        ["doc/twiline_mismatch.png", "SNM and offset over 40 mismatch runs (snm at fs, offset at ff)"],
        ["doc/twiline_fit.png", "fitted SNM and hold power over the cell widths (make fit TEMP=125)"],
        ["doc/twiline_tile.png", "drawn tile (make tile-image)"],
    ]
    return ("The plots are made by make plots (scripts/plots.py) and make tile-image, and each "
            "names its run.\n\n" + list_table(["File", "Content"], rows, [30, 60]))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def build(run, revision):
    table = read_table(run / "twiline" / "spec" / "table.md")
    values = read_values(run / "twiline" / "spec" / "values.csv")
    tile_table = read_table(run / "tile" / "spec" / "table.md")
    model = model_log(run)
    model_fast = model_log(run, "ff")
    power_drawn = power_log(run)
    slow = record(ROOT / "results" / "slowclock.txt")
    fit_text = record(ROOT / "results" / "fit_125C.txt")
    pending = record(ROOT / "signoff" / "pending")

    title = "Twiline 16 x 16 bit SRAM macro"
    text = [".. " + "=" * 78,
            ".. datasheet.rst  Twiline datasheet",
            ".. " + "=" * 78,
            f".. Generated by scripts/datasheet.py (make datasheet) from the sign-off run of",
            f".. revision {revision}. Do not edit.",
            "",
            "=" * len(title), title, "=" * len(title), "",
            f"Every figure below comes from the sign-off run of revision {revision} "
            f"(signoff run on signoff/twiline.toml and signoff/tile.toml) unless its "
            "table names another run. Transistor figures use the " + NETLISTS + ", and "
            "model figures are marked as such.", ""]
    parts = [
        ("Description", description()),
        ("Block diagram", block_diagram()),
        ("Pins", pins()),
        ("Access timing", timing(values)),
        ("Electrical characteristics", electrical(table)),
        ("Margins under mismatch", margins(values)),
        ("Power and energy", power(values, model, power_drawn)),
        ("Leakage", leakage(values, model_fast)),
        ("Area and layout", layout(tile_table)),
        ("Model agreement", model_agreement(values, model)),
        ("Lowest clock", slow_clock(slow)),
        ("Open items", open_items(pending)),
        ("Plots", plots()),
        ("Changes from the 45 nm design", changes(values, fit_text)),
    ]
    for number, (name, body) in enumerate(parts, 1):
        text.append(section(number, name, body))
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder with twiline/ and tile/ of a sign-off run")
    parser.add_argument("--revision", help="revision of the run (default: the checkout's)")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    revision = args.revision
    if not revision:
        try:
            revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                      text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            print("datasheet: give --revision, the checkout has no git revision", file=sys.stderr)
            return 2
    try:
        text = build(Path(args.run), revision)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out} from {args.run} (revision {revision})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
