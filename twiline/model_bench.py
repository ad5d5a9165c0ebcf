# ==============================================================================
# model_bench.py  model parameters from block runs, against transistors
# ==============================================================================
"""Runs the model's block decks at the corner that signoff gives, writes the
model's parameters, runs the model and the transistor read access, and prints
access_error_pct and model_stage_error_pct.

Usage: python3 -m twiline.model_bench   (as a signoff command bench)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
ARRAY = ROOT / "cells" / "twiline_array.spice"
MACRO = ROOT / "cells" / "twiline_macro.spice"
ACCESS_DECK = ROOT / "benches" / "access.sp"
MODEL_SOURCES = [ROOT / "rtl" / "twiline_ctrl.sv", ROOT / "benches" / "twiline_seq.sv",
                 ROOT / "model" / "twiline_model.sv", ROOT / "model" / "twiline_model_run.sv"]

# Bench conditions of the transistor harness, not block figures
VREF_BELOW_VDD_MV = 150.0
SA_OFFSET_6SIGMA_MV = 36.0
SA_REFERENCE_MV = 100.0

# Input signals of the SA run (model/decks/sa.sp), smaller one first. The
# larger read-0 signal is replaced by the model's own read-0 signal at sae
# once a first model run has given it.
SA_READ0_SIGNALS_MV = (100.0, 400.0)
SA_READ1_SIGNALS_MV = (40.0, 140.0)
PAIRS = 8

# Stage errors are taken over the larger of the transistor figure and this
# floor, so that 20 ps on a 0.13 ns wordline does not read as 15%.
STAGE_FLOOR_NS = 0.3

# (model figure, transistor figure) of each stage
STAGES = {
    "wordline": ("model_wordline_ns", "wordline_delay_ns"),
    "discharge": ("model_discharge_ns", "bitline_discharge_ns"),
    "sense": ("model_sense_ns", "sense_path_ns"),
}

TIMEOUT_S = 1800
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A run, a figure or an input that can't give a result."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text, names):
    """The values printed once each as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: printed {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{name}: not a number: {found[0]!r}")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{name}: not finite")
        values[name] = value
    return values


def error_pct(model, transistor):
    """Relative error of the model against the transistors, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise BenchError("an access time is not finite")
    if transistor <= 0 or model <= 0:
        raise BenchError(f"access times must be positive (model {model}, transistors {transistor})")
    return 100.0 * abs(model - transistor) / transistor


def access_error(model_clocked, transistor_clocked, model_bitline, transistor_bitline):
    """The larger of the errors on the clocked and the bitline-limited access."""
    return max(error_pct(model_clocked, transistor_clocked),
               error_pct(model_bitline, transistor_bitline))


def stage_error_pct(model, transistor, floor_ns=STAGE_FLOOR_NS):
    """Error of one stage delay, over the larger of the transistor figure and
    the floor, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise BenchError("a stage delay is not finite")
    if transistor <= 0 or model <= 0:
        raise BenchError(f"stage delays must be positive (model {model}, transistors {transistor})")
    return 100.0 * abs(model - transistor) / max(transistor, floor_ns)


def stage_errors(model, transistor):
    """Each stage's error by name, from the model's and the transistors' figures."""
    errors = {}
    for stage, (model_name, transistor_name) in STAGES.items():
        if model_name not in model or transistor_name not in transistor:
            raise BenchError(f"the {stage} stage has no model or transistor figure")
        errors[stage] = stage_error_pct(model[model_name], transistor[transistor_name])
    return errors


def largest_stage_error(model, transistor):
    """The largest of the stage errors, in percent."""
    return max(stage_errors(model, transistor).values())


def sa_fit(t_small, t_large, small_mv, large_mv, reference_mv):
    """a + b ln(reference / signal) through two decision times: (a, b) in ns."""
    if not (0 < small_mv < large_mv):
        raise BenchError("the two SA signals must be positive and in rising order")
    if not (t_small > 0 and t_large > 0):
        raise BenchError("an SA decision time is not positive")
    tau = (t_small - t_large) / math.log(large_mv / small_mv)
    return t_large + tau * math.log(large_mv / reference_mv), tau


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def expand(path, listed, seen=None):
    """A deck or netlist with its includes inlined, except files that define a
    cell signoff supplies, and with $ROOT and $PDK_ROOT resolved."""
    seen = seen if seen is not None else set()
    text = path.read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1).strip("'\""))
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise BenchError(f"{path.name}: included file {target} is missing")
        if subckt_names(target.read_text()) & listed:
            lines.append(f"* {target.name} comes from the sign-off netlist")
            continue
        if target in seen:
            continue
        seen.add(target)
        lines.append(expand(target, listed, seen))
    return "\n".join(lines)


def wire_caps(text):
    """Lumped wire capacitors of a generated netlist, in fF by name."""
    caps = {}
    for name, value in re.findall(r"^(C\w+)\s+\S+\s+\S+\s+(" + NUMBER + r")f\s*$", text, re.M):
        caps[name.lower()] = float(value)
    return caps


def column_slice(array_text):
    """Columns 14 and 15 as in the macro: the tile and rows 4 to 15 of the
    array, with the array's wire on both columns."""
    lines = ["Xtile off off off off on on BL14 BL15 on on LC14 LC15 off off LC_N14 LC_N15",
             "+ din14 din15 we lo pre_n sae vref out14 out15 vdd 0 twiline_tile"]
    for line in array_text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "XC":
            continue
        nets = {field.upper() for field in fields[1:]}
        if not nets & {"BL14", "BL15", "LC14", "LC15", "LC_N14", "LC_N15"}:
            continue
        rename = {"VSS": "0", "VDD": "vdd"}
        for row in range(15):
            rename[f"WL{row}"] = "off"
        lines.append(" ".join(rename.get(field.upper(), field) for field in fields))
    if len(lines) < 30:
        raise BenchError("the array netlist has no cells on columns 14 and 15")
    return "\n".join(lines)


def stored_zeros():
    """Initial conditions: every cell of columns 14 and 15 but row 15 stores 0."""
    nodes = [f"v(xtile.q_{row}_{column})=0 v(xtile.qb_{row}_{column})={{vdd}}"
             for row in range(4) for column in (14, 15)]
    nodes += [f"v(q_{row}_15)=0 v(qb_{row}_15)={{vdd}}" for row in range(4, 15)]
    return "\n".join(".ic " + node for node in nodes)


def fill(template, fields):
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value if isinstance(value, str) else f"{value:.6g}")
    left = re.findall(r"^[^*].*?(@[A-Z0-9_]+@)", text, re.M)
    if left:
        raise BenchError(f"unfilled fields {sorted(set(left))}")
    return text


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

LOG_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|failed!|unable to open|measurement .* failed", re.I | re.M)


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise BenchError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck, header, netlist):
    """One deck in its own folder, with signoff's header and cells; the log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    spiceinit(run)
    (run / "run.sp").write_text(header + f"\n.include {netlist}\n" + deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out after {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (run / "run.log").write_text(text)
    if result.returncode != 0 or LOG_ERROR.search(text):
        line = next((line.strip() for line in text.splitlines() if LOG_ERROR.search(line)),
                    f"exit {result.returncode}")
        raise BenchError(f"{name}: {line[:200]}")
    return text


def run_model(folder, parameters, name="model"):
    """Compile and run the model on the access and power programs."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "twiline_model_params.svh").write_text(parameter_file(parameters))
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    compile_command = ["iverilog", "-g2012", "-I", str(run), "-o", str(run / "model.vvp")]
    compile_command += [str(source) for source in MODEL_SOURCES]
    try:
        built = subprocess.run(compile_command, capture_output=True, text=True, timeout=120)
        if built.returncode != 0:
            raise BenchError(f"the model did not compile: {built.stderr.strip()[:300]}")
        result = subprocess.run(["vvp", "-n", str(run / "model.vvp")], cwd=run, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError("the model run timed out") from None
    text = result.stdout + result.stderr
    (run / "run.log").write_text(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise BenchError(f"the model run failed: {text.strip()[-300:]}")
    return text


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

PARAMETER_ORDER = [
    "VDD_V", "WORDLINE_DELAY_NS", "WORDLINE_RISE_NS", "WORDLINE_OFF_NS", "SAE_LINE_DELAY_NS",
    "CELL_READ_CURRENT_UA", "CELL_BITLINE_LEAK_NA", "BITLINE_CAP_FF",
    "VREF_BELOW_VDD_MV", "SA_OFFSET_6SIGMA_MV", "SA_REFERENCE_MV",
    "SA_READ0_NS", "SA_READ0_TAU_NS", "SA_READ0_SIGNAL_MAX_MV",
    "SA_READ1_NS", "SA_READ1_TAU_NS", "SA_READ1_SIGNAL_MAX_MV",
    "CONTROL_READ_FJ", "CONTROL_WRITE_FJ", "DIN_CYCLE_FJ", "ADDRESS_CYCLE_FJ",
    "COLUMN_READ0_FJ", "COLUMN_READ1_FJ", "COLUMN_WRITE0_FJ", "COLUMN_WRITE1_FJ",
    "CELL_HOLD_NA", "COLUMN_HOLD_NA", "CONTROL_HOLD_NA",
]


def parameter_file(parameters, source="twiline/model_bench.py"):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = os.environ.get("SIGNOFF_VDD", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    lines = [f"// Generated by {source} from block runs at {corner}, {vdd} V, {temp} C.",
             "// Do not edit."]
    width = max(len(name) for name in PARAMETER_ORDER)
    for name in PARAMETER_ORDER:
        if name not in parameters:
            raise BenchError(f"parameter {name} was not measured")
        lines.append(f"localparam real {name:<{width}} = {parameters[name]:.6g};")
    return "\n".join(lines) + "\n"


def block_parameters(folder, header, netlist):
    """Every model parameter from the block runs at this corner."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    array_text = ARRAY.read_text()
    array_caps = wire_caps(array_text)
    line_caps = wire_caps(MACRO.read_text())
    slice_text = column_slice(array_text)
    zeros = stored_zeros()
    signal_range_v = (VREF_BELOW_VDD_MV + SA_OFFSET_6SIGMA_MV) / 1000.0

    # bitline, read current and control gates of one pair
    bitline = figures(simulate(folder, "bitline", fill((DECKS / "bitline.sp").read_text(), {
        "SIGNAL_RANGE_V": signal_range_v, "COLUMN_SLICE": slice_text, "STORED_ZEROS": zeros}),
        header, netlist),
        ["bitline_cap_ff", "cell_read_current_ua", "cell_bitline_leak_na", "pair_pre_n_ff",
         "pair_sae_ff", "pair_we_ff", "pair_lo_ff", "pair_din_ff"])

    # line drivers and decoder, lines loaded by the eight pairs and their wire
    # A row whose cells are all drawn carries no lumped wire.
    wordline_wire = "\n".join(f"Cwl{row} wl{row} 0 {array_caps[f'cwire_wl{row}']}f"
                               for row in range(16) if f"cwire_wl{row}" in array_caps)
    if not wordline_wire:
        raise BenchError("the array netlist has no wordline wire")
    control = figures(simulate(folder, "control", fill((DECKS / "control.sp").read_text(), {
        "SAE_LINE_FF": line_caps["cline_sae"] + PAIRS * bitline["pair_sae_ff"],
        "PRE_N_LINE_FF": line_caps["cline_pre_n"] + PAIRS * bitline["pair_pre_n_ff"],
        "WE_LINE_FF": line_caps["cline_we"] + PAIRS * bitline["pair_we_ff"],
        "LO_LINE_FF": line_caps["cline_lo"] + PAIRS * bitline["pair_lo_ff"],
        "WLEN_WIRE_FF": line_caps["cline_wlen"],
        "ADDRESS_WIRE_FF": line_caps["cline_a0"],
        "DIN_LINE_FF": line_caps["cline_din0"] + bitline["pair_din_ff"],
        "WORDLINE_WIRE": wordline_wire}), header, netlist),
        ["wordline_delay_ns", "wordline_off_ns", "wordline_rise_ns", "sae_line_delay_ns",
         "sae_line_rise_ns", "wordline_write_v", "control_hold_na", "control_read_fj",
         "control_write_fj", "din_cycle_fj", "address_cycle_fj"])

    # column energies per access
    column = figures(simulate(folder, "column", fill((DECKS / "column.sp").read_text(), {
        "WORDLINE_WRITE_V": control["wordline_write_v"], "COLUMN_SLICE": slice_text,
        "STORED_ZEROS": zeros}), header, netlist),
        ["column_write0_fj", "column_read0_fj", "column_write1_fj", "column_read1_fj"])

    sae_edge_ns = control["sae_line_rise_ns"] / 0.8
    sa = sense_amplifier(folder, "sa", header, netlist, bitline["bitline_cap_ff"], sae_edge_ns,
                         SA_READ0_SIGNALS_MV[1])

    hold = figures(simulate(folder, "hold", (DECKS / "hold.sp").read_text(), header, netlist),
                   ["cell_hold_na", "column_hold_na"])

    parameters = {
        "VDD_V": vdd,
        "WORDLINE_DELAY_NS": control["wordline_delay_ns"],
        "WORDLINE_RISE_NS": control["wordline_rise_ns"],
        "WORDLINE_OFF_NS": control["wordline_off_ns"],
        "SAE_LINE_DELAY_NS": control["sae_line_delay_ns"],
        "CELL_READ_CURRENT_UA": bitline["cell_read_current_ua"],
        "CELL_BITLINE_LEAK_NA": bitline["cell_bitline_leak_na"],
        "BITLINE_CAP_FF": bitline["bitline_cap_ff"],
        "VREF_BELOW_VDD_MV": VREF_BELOW_VDD_MV,
        "SA_OFFSET_6SIGMA_MV": SA_OFFSET_6SIGMA_MV,
        "SA_REFERENCE_MV": SA_REFERENCE_MV,
        "CONTROL_READ_FJ": control["control_read_fj"],
        "CONTROL_WRITE_FJ": control["control_write_fj"],
        "DIN_CYCLE_FJ": control["din_cycle_fj"],
        "ADDRESS_CYCLE_FJ": control["address_cycle_fj"],
        "COLUMN_READ0_FJ": column["column_read0_fj"],
        "COLUMN_READ1_FJ": column["column_read1_fj"],
        "COLUMN_WRITE0_FJ": column["column_write0_fj"],
        "COLUMN_WRITE1_FJ": column["column_write1_fj"],
        "CELL_HOLD_NA": hold["cell_hold_na"],
        "COLUMN_HOLD_NA": hold["column_hold_na"],
        "CONTROL_HOLD_NA": control["control_hold_na"],
    }
    parameters.update(sa)
    return parameters, sae_edge_ns


def sense_amplifier(folder, name, header, netlist, bitline_cap_ff, sae_edge_ns, read0_large_mv):
    """SA parameters from decisions at two signals of each polarity, the
    larger read-0 signal given."""
    if not read0_large_mv > SA_READ0_SIGNALS_MV[0]:
        raise BenchError(f"a read-0 signal of {read0_large_mv} mV is below the SA run's "
                         f"{SA_READ0_SIGNALS_MV[0]} mV")
    sa = figures(simulate(folder, name, fill((DECKS / "sa.sp").read_text(), {
        "BITLINE_CAP_FF": bitline_cap_ff,
        "SAE_EDGE_NS": sae_edge_ns,
        "READ0_SMALL_V": SA_READ0_SIGNALS_MV[0] / 1000, "READ0_LARGE_V": read0_large_mv / 1000,
        "READ1_SMALL_V": SA_READ1_SIGNALS_MV[0] / 1000, "READ1_LARGE_V": SA_READ1_SIGNALS_MV[1] / 1000}),
        header, netlist),
        ["sa_read0_small_ns", "sa_read0_large_ns", "sa_read1_small_ns", "sa_read1_large_ns"])
    read0_ns, read0_tau = sa_fit(sa["sa_read0_small_ns"], sa["sa_read0_large_ns"],
                                 SA_READ0_SIGNALS_MV[0], read0_large_mv, SA_REFERENCE_MV)
    read1_ns, read1_tau = sa_fit(sa["sa_read1_small_ns"], sa["sa_read1_large_ns"],
                                 *SA_READ1_SIGNALS_MV, SA_REFERENCE_MV)
    return {
        "SA_READ0_NS": read0_ns,
        "SA_READ0_TAU_NS": read0_tau,
        "SA_READ0_SIGNAL_MAX_MV": read0_large_mv,
        "SA_READ1_NS": read1_ns,
        "SA_READ1_TAU_NS": read1_tau,
        "SA_READ1_SIGNAL_MAX_MV": SA_READ1_SIGNALS_MV[1],
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        listed = subckt_names(netlist.read_text())

        parameters, sae_edge_ns = block_parameters(folder, header, netlist)

        # SA decisions again at the read-0 signal that the model gives at sae
        first = figures(run_model(folder, parameters, "model_signal"), ["model_read0_signal_mv"])
        parameters.update(sense_amplifier(folder, "sa_signal", header, netlist,
                                          parameters["BITLINE_CAP_FF"], sae_edge_ns,
                                          first["model_read0_signal_mv"]))

        width = max(len(name) for name in PARAMETER_ORDER)
        for name in PARAMETER_ORDER:
            print(f"parameter {name:<{width}} {parameters[name]:.6g}")

        model = figures(run_model(folder, parameters),
                        ["model_bit_errors", "model_weak_reads",
                         "model_read_access_ns", "model_read_access_bl_ns", "model_read_energy_fj",
                         "model_write_energy_fj", "model_hold_leak_na", "model_power_uw",
                         "model_read0_signal_mv", "model_wordline_ns", "model_discharge_ns",
                         "model_sense_ns"])
        if model["model_bit_errors"] or model["model_weak_reads"]:
            raise BenchError("the model read back wrong or untrusted data on the bench programs")

        access = figures(simulate(folder, "access", expand(ACCESS_DECK, listed), header, netlist),
                         ["read_access_ns", "read_access_bl_ns", "wordline_delay_ns",
                          "bitline_discharge_ns", "sense_path_ns"])
        clocked = error_pct(model["model_read_access_ns"], access["read_access_ns"])
        bitline = error_pct(model["model_read_access_bl_ns"], access["read_access_bl_ns"])
        stages = stage_errors(model, access)
        largest = largest_stage_error(model, access)
    except (BenchError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1

    for name in ("read_access_ns", "read_access_bl_ns", "wordline_delay_ns", "bitline_discharge_ns",
                 "sense_path_ns"):
        print(f"transistor_{name} = {access[name]:.4f}")
    for name in ("model_read_access_ns", "model_read_access_bl_ns", "model_wordline_ns",
                 "model_discharge_ns", "model_sense_ns", "model_read0_signal_mv", "model_read_energy_fj",
                 "model_write_energy_fj", "model_hold_leak_na", "model_power_uw"):
        print(f"{name} = {model[name]:.6g}")
    print(f"clocked_error_pct = {clocked:.3f}")
    print(f"bitline_error_pct = {bitline:.3f}")
    print(f"access_error_pct = {max(clocked, bitline):.3f}")
    for stage, error in stages.items():
        print(f"{stage}_error_pct = {error:.3f}")
    print(f"model_stage_error_pct = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
