import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.bench import CODES, ROOT, SIMULATION_MINUTES, SPICEINIT, Corner, deck_text, report, same_state, simulate, trim
from meas.netlist import subckt_lines
from meas.response import irr_at, irr_min, peak, worst
from meas.table import complex_column, read_table, spice_number, sweep_rows

NETLIST = ROOT / "model" / "bitimage_filter_model.sp"
OSDI = [ROOT / "build" / "model" / f"{name}.osdi" for name in ("bif_gm", "bif_cmfb", "bif_receiver")]
NODES = ["1i", "2i", "3i", "1q", "2q", "3q"]  # the order of the nodes bench
F_NODE = 2e6
PHASES = {"phase_1m5_deg": 1.5e6, "phase_2m_deg": 2e6, "phase_2m5_deg": 2.5e6}
GM_FIGURES = ["g_us", "gout_2m_ns", "cout_ff", "cin_ff"] + list(PHASES)
DAMP_FIGURES = ["damp_g_us", "damp_gout_ns", "damp_cout_ff", "damp_cin_ff"] + [f"damp_{name}" for name in PHASES]
BLOCK_FIGURES = ([f"cell{k}_g_us" for k in range(1, 5)] + [f"mim{k}_ff" for k in range(1, 8)] + DAMP_FIGURES
                 + ["cmfb_gin_ns", "cmfb_cin_ff", "receiver_gin_us", "receiver_cin_ff", "receiver_alpha",
                    "receiver_gout_ns", "receiver_cout_ff"])
# capacitor of the blocks deck, a section that holds its size, the instances there
MIM_SIZES = [(number, "bif_pole1", r"xcap_[iq]1[ab]") for number in range(1, 5)] + [
    (5, "bif_pole2", r"xcap_[iq]2[ab]"), (6, "bif_pole3", r"xcap_[iq]3[ab]"),
    (7, "bif_pole1", r"xcm_[iq][pn]"), (7, "bif_pole2", r"xcm_[iq][pn]")]
SECTIONS = ("bif_pole1", "bif_pole2", "bif_pole3")
SWEEP = "ac lin 701 0.5meg 4meg"  # the grid of the ac bench
MISMATCH_SWEEP = "ac lin 101 1.5meg 2.5meg"  # the grid of each mismatch sample
BAND = (1.5e6, 2.5e6)
PINS = ("ip", "in", "qp", "qn")


# PRINTED FIGURES

def figures(text, names):
    """The named figures that a deck printed as 'name = value' lines, each once and finite."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (.*?)\s*$", text, re.MULTILINE):
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} is not a number")
        if not np.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return found


# CELLS

def phase_times(phases):
    """Zero and pole time constants (s) of g from its phase in degrees at given frequencies.

    The phase is fitted as omega tau through the origin. A lead (tau > 0) becomes a zero and a lag a pole.
    """
    omega = 2 * np.pi * np.array(list(phases.keys()), dtype=float)
    angle = np.radians(np.array(list(phases.values()), dtype=float))
    if omega.size == 0 or not np.all(np.isfinite(angle)) or np.any(omega <= 0):
        raise MeasureError("no phase of g to fit")
    tau = float(np.sum(omega * angle) / np.sum(omega ** 2))
    return (tau, 0.0) if tau >= 0 else (0.0, -tau)


# the output conductance at 2 MHz: the gm deck also prints one at 1 kHz (gout_ns), the blocks deck only this
GOUT_FIGURE = {"": "gout_2m_ns", "damp_": "damp_gout_ns"}


def cell_parameters(values, prefix=""):
    """Model parameters of a cell from the figures of its deck: the unit cell's from the gm deck, the
    tenth-scale cell's (prefix damp_) from the blocks deck. Output figures are taken at 2 MHz."""
    g = values[f"{prefix}g_us"]
    if g <= 0:
        raise MeasureError(f"{prefix}g of {g} uS is not positive")
    gout = values[GOUT_FIGURE[prefix]]
    tz, tp = phase_times({frequency: values[f"{prefix}{name}"] for name, frequency in PHASES.items()})
    cell = {"g": g * 1e-6, "gout": gout * 1e-9, "cout": values[f"{prefix}cout_ff"] * 1e-15,
            "cin": values[f"{prefix}cin_ff"] * 1e-15, "tz": tz, "tp": tp}
    negative = [name for name in ("gout", "cout", "cin") if cell[name] < 0]
    if negative:
        raise MeasureError(f"{prefix or 'unit '}cell: {', '.join(negative)} below zero")
    return cell


# LADDER

def _side(plus, minus):
    """Node index and sign of a differential port from its two net names (n2ip n2in is node 2i, +1)."""
    found = [re.fullmatch(r"n([123])([iq])([pn])", name.lower()) for name in (plus, minus)]
    if not all(found) or found[0].group(1, 2) != found[1].group(1, 2) or found[0].group(3) == found[1].group(3):
        raise MeasureError(f"{plus} {minus} is not one node's pair of nets")
    return NODES.index(found[0].group(1) + found[0].group(2)), 1 if found[0].group(3) == "p" else -1


def _net(name):
    """Node index of one side's net (n2in is node 2i), or None for any other net."""
    found = re.fullmatch(r"n([123])([iq])[pn]", name.lower())
    return NODES.index(found.group(1) + found.group(2)) if found else None


def ladder(text, prefix="n", suffix="_unit"):
    """What a netlist places on the filter's nodes, as lists by kind: the model's (instances n..., blocks
    bif_gm_unit and the like) or a section's of ip/ (prefix x, no suffix).

    cells: (block, input node, sign, output node), the sign -1 for crossed wires. amplifiers: node.
    receivers: the node that a receiver feeds. across: (node, parameter) for a capacitor between a node's two
    sides, sides: (node, parameter) for one from a side to ground, both only where the value is a parameter
    in braces. Nets must be named as in ip/ (n1ip, ..., n3qn).
    """
    found = {"cells": [], "amplifiers": [], "receivers": [], "across": [], "sides": []}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.+":
            continue
        name, block = tokens[0].lower(), tokens[-1].lower()
        if name.startswith(prefix) and block in (f"bif_gm{suffix}", f"bif_damp{suffix}"):
            in_node, in_sign = _side(*tokens[1:3])
            out_node, out_sign = _side(*tokens[3:5])
            found["cells"].append((block.removesuffix(suffix), in_node, in_sign * out_sign, out_node))
        elif name.startswith(prefix) and block == f"bif_cmfb{suffix}":
            found["amplifiers"].append(_side(*tokens[1:3])[0])
        elif name.startswith(prefix) and block == f"bif_receiver{suffix}":
            found["receivers"].append(_side(*tokens[3:5])[0])
        elif name.startswith("c") and len(tokens) >= 4 and tokens[3].startswith("{"):
            value = tokens[3].strip("{}")
            nets = [_net(net) for net in tokens[1:3]]
            if None not in nets:
                found["across"].append((_side(*tokens[1:3])[0], value))
            elif nets[0] is not None and tokens[2] == "0":
                found["sides"].append((nets[0], value))
            else:
                raise MeasureError(f"{tokens[0]} is neither across a node nor from one side to ground")
    return found


def model_admittance(elements, values, omega):
    """6 x 6 mixed-mode admittance of everything that the model places on its nodes, ordered as NODES.

    The receivers' inputs are left out, so the matrix is that of the ladder as the nodes bench drives it.
    """
    models = {"bif_gm": values["cell"], "bif_damp": values["damp"]}
    admittance = np.zeros((6, 6), dtype=complex)
    for model, in_node, sign, out_node in elements["cells"]:
        cell = models[model]
        shift = (1 + 1j * omega * cell["tz"]) / (1 + 1j * omega * cell["tp"])
        admittance[out_node, in_node] += sign * cell["g"] * shift
        admittance[out_node, out_node] += cell["gout"] + 1j * omega * cell["cout"]
        admittance[in_node, in_node] += 1j * omega * cell["cin"]
    for node in elements["amplifiers"]:
        admittance[node, node] += values["cmfb"]["gin"] + 1j * omega * values["cmfb"]["cin"]
    for node in elements["receivers"]:
        # each output is a pin's own admittance to ground, which is half of it in mixed mode
        admittance[node, node] += 0.5 * (values["receiver"]["gout"] + 1j * omega * values["receiver"]["cout"])
    capacitance = {**values["capacitance"], **values["wires"]}
    for kind, share in (("across", 1.0), ("sides", 0.25)):
        for node, name in elements[kind]:
            if name not in capacitance:
                raise MeasureError(f"no value for capacitor {name}")
            admittance[node, node] += share * 1j * omega * capacitance[name]
    return admittance


def node_totals(values, omega=2 * np.pi * F_NODE):
    """Each node's capacitance (F) and conductance (S) in the model at 2 MHz, the diagonal of its matrix."""
    admittance = model_admittance(ladder(NETLIST.read_text()), values, omega)
    return {name: (float(admittance[k, k].imag / omega), float(admittance[k, k].real))
            for k, name in enumerate(NODES)}


# MIM CAPACITORS

def mim_sizes(text, pattern):
    """(w, l) of every cap_mim_m3_1 instance whose name matches pattern."""
    sizes = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and re.fullmatch(pattern, tokens[0].lower()) and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            size = dict(re.findall(r"\b([wl])=(\S+)", line))
            if set(size) != {"w", "l"}:
                raise MeasureError(f"{tokens[0]} has no w and l")
            sizes[tokens[0].lower()] = (float(size["w"]), float(size["l"]))
    return sizes


def check_mim_sizes():
    """The blocks deck must hold the sizes of the integrating and ballast capacitors of the sections."""
    deck = mim_sizes((ROOT / "benches" / "model_blocks.sp").read_text(), r"xmim\d")
    for number, section, pattern in MIM_SIZES:
        sizes = set(mim_sizes((ROOT / "ip" / f"{section}.sp").read_text(), pattern).values())
        if len(sizes) != 1:
            raise MeasureError(f"{section} has {len(sizes)} sizes of {pattern}")
        if deck.get(f"xmim{number}") != sizes.pop():
            raise MeasureError(f"xmim{number} of benches/model_blocks.sp differs from {pattern} of {section}")


# WIRES

def wire_loads(bodies):
    """Wire capacitance on the filter's nodes from the capacitor lines of the sections' netlists.

    Returns c_wire_n1ip and the like (one side to anything but its own node's other side, which the
    differential signal finds at ground) and c_wire_n1i and the like (across the node), in F. A section
    drawn and extracted gives its extracted wiring, one still a schematic its own estimate.
    """
    wires = {}
    for node in NODES:
        wires[f"c_wire_n{node}"] = 0.0
        for side in "pn":
            wires[f"c_wire_n{node}{side}"] = 0.0
    for body in bodies:
        for line in body:
            tokens = line.split()
            if not tokens[0].lower().startswith("c") or len(tokens) < 4:
                continue
            nets = [net.lower() for net in tokens[1:3]]
            if all(_net(net) is None for net in nets):
                continue
            try:
                value = spice_number(tokens[3].split("=")[-1])
            except MeasureError as error:
                raise MeasureError(f"{tokens[0]}: {error}") from error
            if not value >= 0:
                raise MeasureError(f"{tokens[0]} is negative")
            if None not in [_net(net) for net in nets] and nets[0][:3] == nets[1][:3] and nets[0] != nets[1]:
                wires[f"c_wire_{nets[0][:3]}"] += value
                continue
            for net in nets:
                if _net(net) is not None:
                    wires[f"c_wire_{net}"] += value
    return wires


def section_bodies(netlist):
    """The element lines of the pole sections as the run simulates them: from the corner's netlist where it
    defines them (the drawn core, extracted), else from ip/."""
    bodies = []
    for section in SECTIONS:
        lines = subckt_lines(Path(netlist), section)
        if lines is None:
            lines = subckt_lines(ROOT / "ip" / f"{section}.sp", section)
        if lines is None:
            raise MeasureError(f"no netlist defines {section}")
        bodies.append([line for line in lines if not line.lstrip().startswith("*")])
    return bodies


# FIXTURE

def fixture_network():
    """The fixture's source resistor and capacitor on each input pin and load on each output, as written."""
    text = (ROOT / "benches" / "fixture.sp").read_text()
    network = {}
    for kind, prefix, pins in (("r", "rsource", "i"), ("c", "csource", "i"), ("load", "cload", "o")):
        for pin in PINS:
            found = re.findall(rf"^{prefix}_{pin}\s+{pins}{pin}\s+\S+\s+(\S+)", text, re.MULTILINE)
            if len(found) != 1:
                raise MeasureError(f"benches/fixture.sp has no single {prefix}_{pin}")
            network[f"{kind}_{pin}"] = found[0]
    return network


# MODEL DECK

def parameters(cell, blocks, wires):
    """Every value that the model deck takes, from the gm and blocks decks and the sections' wiring."""
    damp = cell_parameters(blocks, "damp_")
    values = {"cell": cell, "damp": damp,
              "cmfb": {"gin": blocks["cmfb_gin_ns"] * 1e-9, "cin": blocks["cmfb_cin_ff"] * 1e-15},
              # each output pin's own admittance is twice the mixed-mode figure
              "receiver": {"gin": blocks["receiver_gin_us"] * 1e-6, "cin": blocks["receiver_cin_ff"] * 1e-15,
                           "alpha": blocks["receiver_alpha"], "gout": 2 * blocks["receiver_gout_ns"] * 1e-9,
                           "cout": 2 * blocks["receiver_cout_ff"] * 1e-15},
              "capacitance": {"c_mim1": float(np.mean([blocks[f"mim{k}_ff"] for k in range(1, 5)])) * 1e-15,
                              "c_mim2": blocks["mim5_ff"] * 1e-15, "c_mim3": blocks["mim6_ff"] * 1e-15,
                              "c_ballast": blocks["mim7_ff"] * 1e-15},
              "wires": wires}
    negative = [f"{block} {name}" for block in ("cmfb", "receiver") for name, value in values[block].items()
                if value < 0]
    negative += [name for name, value in values["capacitance"].items() if value <= 0]
    if negative:
        raise MeasureError(f"{', '.join(negative)} below zero, which the model cannot take")
    return values


def model_deck(values, copies, control, osdi=OSDI, title="bitimage-filter Verilog-A model"):
    """A deck of the model filter. copies maps a prefix to the (magnitude, degrees) of the I and Q
    input currents; each copy gets the fixture's source network on its pins and its loads on its outputs."""
    cell, damp, cmfb, receiver = values["cell"], values["damp"], values["cmfb"], values["receiver"]
    network = fixture_network()
    lines = [title, f".include {NETLIST}"]
    for name, block in (("bif_gm_unit", cell), ("bif_damp_unit", damp)):
        lines.append(f".model {name} bif_gm_va " + " ".join(f"{key}={block[key]:.8e}"
                                                           for key in ("g", "gout", "cout", "cin", "tz", "tp")))
    lines += [f".model bif_cmfb_unit bif_cmfb_va gin={cmfb['gin']:.8e} cin={cmfb['cin']:.8e} gcm={cell['g']:.8e}",
              ".model bif_receiver_unit bif_receiver_va " + " ".join(
                  f"{key}={receiver[key]:.8e}" for key in ("gin", "cin", "alpha", "gout", "cout"))]
    lines += [f".param {name}={value:.8e}" for name, value in {**values["capacitance"], **values["wires"]}.items()]
    for prefix, (drive_i, drive_q) in copies.items():
        pins = [f"{prefix}_i{pin}" for pin in PINS]
        outputs = [f"{prefix}_o{pin}" for pin in PINS]
        lines += ["", f"x{prefix} {' '.join(pins)} {' '.join(outputs)} bitimage_filter_model"]
        for pin, node, (magnitude, degrees) in zip(PINS, pins, (drive_i, drive_i, drive_q, drive_q)):
            degrees += 180 if pin.endswith("n") else 0
            lines += [f"i{prefix}_{pin} 0 {node} dc 0 ac {magnitude:.8e} {degrees:.6f}",
                      f"r{prefix}_{pin} {node} 0 {network['r_' + pin]}",
                      f"c{prefix}_{pin} {node} 0 {network['c_' + pin]}"]
        for pin, node in zip(PINS, outputs):
            lines.append(f"cload{prefix}_{pin} {node} 0 {network['load_' + pin]}")
    lines += ["", ".control"] + [f"pre_osdi {path}" for path in osdi]
    lines += ["set wr_vecnames", "set wr_singlescale"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_columns(prefix):
    """ngspice lines that set the real and imaginary parts of one copy's I and Q outputs."""
    lines, names = [], []
    for channel in "iq":
        difference = f"v({prefix}_o{channel}p) - v({prefix}_o{channel}n)"
        lines += [f"let {prefix}_{channel}_re = real({difference})", f"let {prefix}_{channel}_im = imag({difference})"]
        names += [f"{prefix}_{channel}_re", f"{prefix}_{channel}_im"]
    return lines, names


def run_model(folder, name, text, outputs, osdi=OSDI):
    """Run a model deck, which needs no kit, in folder. Any error line or missing output fails it."""
    for path in osdi:
        if not path.is_file():
            raise MeasureError(f"{path} is missing (make model)")
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran over {SIMULATION_MINUTES} minutes")
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"(^|\s)(error|fatal)\b|singular matrix|could not find|unknown|unable to|out of range|"
                        r"out of bounds", line, re.I)]
    if result.returncode != 0 or bad:
        raise MeasureError(f"{name}: {bad[0].strip() if bad else 'exit code ' + str(result.returncode)} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{name}: {output} was not written, see {log}")
    return log


def model_response(folder, values, name="model", osdi=OSDI):
    """Signal and image responses of the model, as the ac bench drives the transistors."""
    control = [SWEEP]
    columns = []
    for prefix in ("signal", "image"):
        lines, names = output_columns(prefix)
        control += lines
        columns += names
    control.append(f"wrdata {name}_ac.txt {' '.join(columns)}")
    copies = {"signal": ((1e-6, 0.0), (1e-6, -90.0)), "image": ((1e-6, 180.0), (1e-6, -90.0))}
    run_model(folder, name, model_deck(values, copies, control, osdi), [f"{name}_ac.txt"], osdi)
    table = read_table(Path(folder) / f"{name}_ac.txt", ["frequency"] + columns, rows=sweep_rows(SWEEP))
    return table["frequency"], {f"{prefix}_{channel}": complex_column(table, f"{prefix}_{channel}_re",
                                                                      f"{prefix}_{channel}_im")
                                for prefix in ("signal", "image") for channel in "iq"}


# FIGURES

def response_figures(freq, outputs):
    """Peak (Hz, dBohm) of each output's transimpedance, and image rejection, from 1 uA responses."""
    found = {}
    for channel in "iq":
        found[f"fc_{channel}"], found[f"peak_{channel}"] = peak(freq, np.abs(outputs[f"signal_{channel}"]) / 1e-6)
    arguments = [outputs[name] for name in ("signal_i", "image_i", "signal_q", "image_q")]
    found["irr_min"] = irr_min(freq, *arguments)
    found["irr_2m"] = irr_at(freq, *arguments)
    return found


def band_gain_error(freq, model, transistors, band=BAND):
    """Largest difference (dB) of the signal gain over the band, the worse of the I and Q outputs.

    Each response maps signal_i and signal_q to complex values on freq, which both sweeps share.
    """
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3 or freq[inside][0] > band[0] * (1 + 1e-3) or freq[inside][-1] < band[1] * (1 - 1e-3):
        raise MeasureError(f"the sweep does not cover {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    missing = [f"signal_{channel}" for channel in "iq" for found in (model, transistors)
               if f"signal_{channel}" not in found]
    if missing:
        raise MeasureError(f"no {', '.join(sorted(set(missing)))} to compare")
    errors = []
    for channel in "iq":
        ours, theirs = (np.abs(np.asarray(found[f"signal_{channel}"])[inside]) for found in (model, transistors))
        if ours.shape != theirs.shape or not np.all(ours > 0) or not np.all(theirs > 0):
            raise MeasureError("the band responses differ in length or hold a zero")
        errors.append(float(np.max(np.abs(20 * np.log10(ours / theirs)))))
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a band gain error is not finite")
    return max(errors)


def agreement(model, transistors):
    """fc_err_pct and the peak gain error (dB): the model against the transistors, the worse of the I and Q
    outputs. Each argument maps fc_i, fc_q (Hz) and peak_i, peak_q (dB) to values.
    """
    for found in (model, transistors):
        missing = [key for key in ("fc_i", "fc_q", "peak_i", "peak_q") if key not in found]
        if missing:
            raise MeasureError(f"no {', '.join(missing)} to compare")
    fc_error, gain_error = [], []
    for channel in "iq":
        fc_model, fc_transistors = model[f"fc_{channel}"], transistors[f"fc_{channel}"]
        if not fc_transistors > 0 or not fc_model > 0:
            raise MeasureError("a centre frequency is not positive")
        fc_error.append(100 * abs(fc_model / fc_transistors - 1))
        gain_error.append(abs(model[f"peak_{channel}"] - transistors[f"peak_{channel}"]))
    values = fc_error + gain_error
    if not np.all(np.isfinite(values)):
        raise MeasureError("an agreement figure is not finite")
    return max(fc_error), max(gain_error)


def transistor_response(corner, code, reference):
    simulate(corner, "ac", deck_text(corner, "ac", {"code": code}), ["ac_signal.txt", "ac_image.txt"])
    names = ["frequency", "i_re", "i_im", "q_re", "q_im"]
    signal = read_table(corner.folder / "ac_signal.txt", names, rows=sweep_rows((corner.folder / "ac.sp").read_text()))
    image = read_table(corner.folder / "ac_image.txt", names, rows=sweep_rows((corner.folder / "ac.sp").read_text()))
    if not np.array_equal(signal["frequency"], image["frequency"]):
        raise MeasureError("signal and image sweeps differ in frequency")
    same_state(reference, signal)
    outputs = {f"{prefix}_{channel}": complex_column(table, f"{channel}_re", f"{channel}_im")
               for prefix, table in (("signal", signal), ("image", image)) for channel in "iq"}
    return signal["frequency"], outputs


def block_values(corner, code):
    """Model parameters from the gm and blocks decks at one code, run in the corner's folder, and the wiring
    of the sections that the run simulates."""
    check_mim_sizes()
    log = simulate(corner, "gm", deck_text(corner, "gm", {"code": code}), [])
    cell = cell_parameters(figures(log.read_text(), GM_FIGURES))
    imix = re.findall(r"^\.param\s+imix\s*=\s*(\S+)", (ROOT / "benches" / "fixture.sp").read_text(), re.MULTILINE)
    if len(imix) != 1:
        raise MeasureError("benches/fixture.sp has no single .param imix")
    log = simulate(corner, "model_blocks", deck_text(corner, "model_blocks", {"code": code, "imix": imix[0]}), [])
    blocks = figures(log.read_text(), BLOCK_FIGURES)
    return parameters(cell, blocks, wire_loads(section_bodies(corner.netlist)))


def report_parameters(values):
    g = values["cell"]["g"]
    for prefix, cell in (("", values["cell"]), ("damp_", values["damp"])):
        report(f"{prefix}g_us", cell["g"] * 1e6)
        report(f"{prefix}gout_ns", cell["gout"] * 1e9)
        report(f"{prefix}cout_ff", cell["cout"] * 1e15)
        report(f"{prefix}cin_ff", cell["cin"] * 1e15)
        report(f"{prefix}tz_ps", cell["tz"] * 1e12)
        report(f"{prefix}tp_ps", cell["tp"] * 1e12)
    report("cmfb_gin_ns", values["cmfb"]["gin"] * 1e9)
    report("cmfb_cin_ff", values["cmfb"]["cin"] * 1e15)
    report("receiver_gin_us", values["receiver"]["gin"] * 1e6)
    report("receiver_cin_ff", values["receiver"]["cin"] * 1e15)
    report("receiver_alpha", values["receiver"]["alpha"])
    report("receiver_gout_ns", values["receiver"]["gout"] * 1e9)
    report("receiver_cout_ff", values["receiver"]["cout"] * 1e15)
    for name, value in {**values["capacitance"], **values["wires"]}.items():
        report(f"{name}_ff", value * 1e15)
    for name, (c, conductance) in node_totals(values).items():
        report(f"node_{name}_c_ff", c * 1e15)
        report(f"node_{name}_g_over_g", conductance / g)


# BENCH

def bench_model(corner):
    """The model against the transistors at this corner, every parameter from this run's own block decks."""
    code, reference = trim(corner)
    values = block_values(corner, code)
    values["code"] = code
    (corner.folder / "model_parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    report("trim_code", code)
    report_parameters(values)

    freq, outputs = transistor_response(corner, code, reference)
    transistors = response_figures(freq, outputs)
    model_freq, model_outputs = model_response(corner.folder, values)
    if not np.allclose(model_freq, freq, rtol=1e-9):
        raise MeasureError("the model and the ac deck sweep different frequencies")
    model = response_figures(model_freq, model_outputs)
    for name, found in (("transistor", transistors), ("model", model)):
        for channel in "iq":
            report(f"fc_{channel}_{name}_mhz", found[f"fc_{channel}"] / 1e6)
            report(f"zt_peak_{channel}_{name}_dbohm", found[f"peak_{channel}"])
        report(f"irr_min_{name}_db", found["irr_min"])
        report(f"irr_2m_{name}_db", found["irr_2m"])
    fc_error, peak_error = agreement(model, transistors)
    report("fc_err_pct", fc_error)
    report("peak_err_db", peak_error)
    report("irr_min_err_db", abs(model["irr_min"] - transistors["irr_min"]))
    report("gain_err_db", band_gain_error(freq, model_outputs, outputs))


# SWEEPS

def bench_sweeps(corner):
    """The model at every trim code of this corner, each code with its own block decks."""
    trimmed, _ = trim(corner)
    report("trim_code", trimmed)
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "trim_code": trimmed, "codes": {}}
    failed = []
    for code in CODES:
        values = block_values(corner, code)
        freq, outputs = model_response(corner.folder, values, name=f"sweep_{code}")
        summary["codes"][code] = values
        try:
            found = response_figures(freq, outputs)
        except MeasureError as error:
            print(f"note: code {code}: {error}", flush=True)
            failed.append(code)
            continue
        report(f"fc_code{code}_mhz", found["fc_i"] / 1e6)
        report(f"zt_peak_code{code}_dbohm", found["peak_i"])
        report(f"irr_min_code{code}_db", found["irr_min"])
    (corner.folder / "sweep_parameters.json").write_text(json.dumps(summary, indent=1) + "\n")
    if failed:
        raise MeasureError(f"no figures at code {', '.join(map(str, failed))}")


# MISMATCH

def within_sigma(rows):
    """Relative sigma of copies of one block about the mean of their own sample, pooled over samples.

    rows holds a row for each sample and a column for each copy. Taking out each sample's mean removes
    the draws that every copy shares (the bias, the global process).
    """
    try:
        array = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"samples are not all numbers ({error})") from error
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] < 2:
        raise MeasureError("need at least one sample of at least two copies")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasureError("samples must be finite and positive")
    relative = array / array.mean(axis=1, keepdims=True) - 1
    return float(np.sqrt(np.sum(relative ** 2) / (array.shape[0] * (array.shape[1] - 1))))


def distribution(values, thresholds=(30, 36, 40)):
    """Mean, sigma, worst (least) and the share at or above each threshold of image rejections in dB."""
    least = worst(values, "min")
    array = np.array(list(values), dtype=float)
    if array.size < 2:
        raise MeasureError("a distribution needs at least two samples")
    return {"mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": least,
            "share": {limit: float(np.mean(array >= limit)) for limit in thresholds}}


def quadrature_irr(gain_error, phase_deg):
    """Image rejection (dB) of a quadrature pair with a gain error and a phase error alone, exactly."""
    m, sigma = 1 + gain_error, np.radians(phase_deg)
    if not np.isfinite(m) or not np.isfinite(sigma) or m <= 0 or (gain_error == 0 and phase_deg == 0):
        raise MeasureError("an I/Q error must be finite, with some gain or phase error")
    return float(10 * np.log10((m * m + 2 * m * np.cos(sigma) + 1) / (m * m - 2 * m * np.cos(sigma) + 1)))


def matching_estimate(gain_error, phase_deg):
    """20 log(2/e), e being the combined gain and phase error."""
    error = float(np.hypot(gain_error, np.radians(phase_deg)))
    if not np.isfinite(error) or error <= 0:
        raise MeasureError("an I/Q error must be finite, with some gain or phase error")
    return float(20 * np.log10(2 / error))


def instances(text):
    """ngspice paths (below the filter's own instance) of every unit cell and integrating capacitor of the
    model, as (path, capacitance parameter), None for a cell."""
    bodies, current = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            current = tokens[1].lower()
            bodies[current] = []
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None and tokens[0][0] not in "*+":
            bodies[current].append(tokens)
    found = []
    for tokens in bodies.get("bitimage_filter_model", []):
        if tokens[0].lower().startswith("x"):
            for inner in bodies.get(tokens[-1].lower(), []):
                name = inner[0].lower()
                if name.startswith("n") and "bif_gm_unit" in inner:
                    found.append((f"{tokens[0].lower()}.{name}", None))
                elif name.startswith("c") and inner[3].strip("{}").startswith("c_mim"):
                    found.append((f"{tokens[0].lower()}.{name}", inner[3].strip("{}")))
    if not found:
        raise MeasureError("the model netlist has no cells")
    return found


def mismatch_control(values, sigma_g, sigma_c1, numbers, rng, copies):
    """ngspice lines that draw every cell and capacitor of each copy for the given sample numbers and write
    each sample's sweep of 1.5 to 2.5 MHz to mc_NNNN.txt. The copies of one sample share their draws."""
    paths = instances(NETLIST.read_text())
    capacitance = values["capacitance"]
    lines, columns = [], []
    for prefix in copies:
        more, names = output_columns(prefix)
        lines += more
        columns += names
    control = []
    for number in numbers:
        for path, size in paths:
            if size is None:
                value = values["cell"]["g"] * (1 + sigma_g * rng.standard_normal())
                control += [f"alter @n.x{prefix}.{path}[g] = {value:.10e}" for prefix in copies]
            else:
                # Pelgrom: the relative sigma goes as one over the root of the area, so of the capacitance
                sigma = sigma_c1 * np.sqrt(capacitance["c_mim1"] / capacitance[size])
                value = capacitance[size] * (1 + sigma * rng.standard_normal())
                control += [f"alter c.x{prefix}.{path} = {value:.10e}" for prefix in copies]
        control += [MISMATCH_SWEEP] + lines
        control += [f"wrdata mc_{number:04d}.txt {' '.join(columns)}", "destroy all"]
    return control


def mismatch_response(folder, number):
    """Image rejection at 2 MHz and least over 1.5 to 2.5 MHz of one sample's table."""
    columns = [f"{prefix}_{channel}_{part}" for prefix in ("signal", "image") for channel in "iq"
               for part in ("re", "im")]
    table = read_table(Path(folder) / f"mc_{number:04d}.txt", ["frequency"] + columns, rows=sweep_rows(MISMATCH_SWEEP))
    outputs = [complex_column(table, f"{name}_re", f"{name}_im")
               for name in ("signal_i", "image_i", "signal_q", "image_q")]
    return irr_at(table["frequency"], *outputs), irr_min(table["frequency"], *outputs)


def iq_error_response(folder, values, errors):
    """Image rejection at 2 MHz and over the channel of the nominal model with an I/Q gain error and
    phase error (degrees, Q lagging more) in the input currents, for each (gain, phase) of errors."""
    copies, names = {}, []
    for number, (gain, phase) in enumerate(errors):
        copies[f"s{number}"] = ((1e-6, 0.0), (1e-6 * (1 + gain), -90.0 - phase))
        copies[f"m{number}"] = ((1e-6, 180.0), (1e-6 * (1 + gain), -90.0 - phase))
    control = ["ac lin 201 1.5meg 2.5meg"]
    for prefix in copies:
        lines, more = output_columns(prefix)
        control += lines
        names += more
    control.append(f"wrdata iq_error.txt {' '.join(names)}")
    run_model(folder, "iq_error", model_deck(values, copies, control), ["iq_error.txt"])
    table = read_table(Path(folder) / "iq_error.txt", ["frequency"] + names, rows=sweep_rows("\n".join(control)))
    found = []
    for number in range(len(errors)):
        outputs = [complex_column(table, f"{prefix}{number}_{channel}_re", f"{prefix}{number}_{channel}_im")
                   for prefix, channel in (("s", "i"), ("m", "i"), ("s", "q"), ("m", "q"))]
        found.append((irr_at(table["frequency"], *outputs), irr_min(table["frequency"], *outputs)))
    return found


COMMANDS = {"model": bench_model, "sweeps": bench_sweeps}


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in COMMANDS):
        print(f"usage: python3 -m meas.model [{'|'.join(COMMANDS)}]", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1] if len(argv) == 2 else "model"](Corner())
    except (MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
