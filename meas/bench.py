import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.loop import phase_margin, return_ratio
from meas.response import att, band_edges, input_noise, irr_at, irr_min, peak, pick_code
from meas.spectrum import im3, irr_tran, tone
from meas.table import complex_column, read_table, spice_number, sweep_rows, tran_stop

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
FIXTURE_PARAMS = ("imix",)  # benches/fixture.sp defaults that a run may set
SIMULATION_MINUTES = 20
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

# ngspice prints these for a run that cannot be trusted, often with a zero exit code
FATAL = re.compile(r"(^|\s)(error|fatal)\b|singular matrix|timestep too small|no convergence|"
                   r"could not find|unknown subckt|unable to find", re.IGNORECASE)


class Corner:
    """What signoff passes to a command bench."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")


def deck_text(corner, bench, params=None):
    """A bench deck with the corner's header and cells included after its title line."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    params = params or {}
    for index, line in enumerate(lines):
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            lines[index] = f".param {match.group(1)}={params.pop(match.group(1))}"
    if params:
        raise MeasureError(f"bench {bench} has no parameter {', '.join(params)}")
    # A configuration that lists only the drawn core leaves the other leaf blocks to the deck. A missing
    # netlist defines nothing here, and its own .include line then fails the run.
    netlist = corner.netlist.read_text() if corner.netlist.is_file() else ""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))
    blocks = [f".include {path}" for path in leaf_blocks() if path.stem.lower() not in defined]
    # The fixture's own defaults give way to a value that signoff passes (--at imix=1.6e-5), which
    # must come after the fixture's .param, since ngspice keeps the last.
    control = next((i for i, line in enumerate(lines) if line.lower().startswith((".control", ".end"))), len(lines))
    overrides = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in FIXTURE_PARAMS
                 if f"SIGNOFF_{name.upper()}" in os.environ]
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}"] + blocks
                     + lines[1:control] + overrides + lines[control:]) + "\n"


def leaf_blocks():
    """The ip/ blocks made of kit devices alone, with no subcircuit of our own inside."""
    leaves = []
    for path in sorted((ROOT / "ip").glob("*.sp")):
        body = [line for line in path.read_text().splitlines()
                if line.strip() and not line.lstrip().startswith(("*", ".subckt", ".ends"))]
        if not any(token.startswith("bif_") for line in body for token in line.split()):
            leaves.append(path)
    return leaves


def simulate(corner, name, text, outputs):
    """Run one deck in the corner's folder. Any error line or missing output fails it."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True,
                                text=True, timeout=SIMULATION_MINUTES * 60,
                                env=dict(os.environ, ROOT=str(ROOT)))
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran over {SIMULATION_MINUTES} minutes")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FATAL.search(line)]
    if bad:
        raise MeasureError(f"{name}: {bad[0].strip()} (see {log})")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise MeasureError(f"{name}: {output} was not written, see {log}")
    return log


def report(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


# TRIM SEARCH
def trim_sweeps(folder, rows):
    """|I output| against frequency for every code, from the trim deck's tables in folder, rows each."""
    sweeps = {}
    for code in CODES:
        table = read_table(Path(folder) / f"trim_{code}.txt", ["frequency", "i_re", "i_im"], rows=rows)
        sweeps[code] = (table["frequency"], np.abs(complex_column(table, "i_re", "i_im")))
    return sweeps


def trim(corner):
    """Pick the code whose peak lies nearest 2 MHz, from the deck's own 16-code sweep."""
    text = deck_text(corner, "trim")
    simulate(corner, "trim", text, [f"trim_{code}.txt" for code in CODES])
    sweeps = trim_sweeps(corner.folder, sweep_rows(text))
    pick = pick_code(sweeps)
    if pick.at_end:
        print(f"note: trim code {pick.code} is the end of the trim range", flush=True)
    return pick.code, sweeps[pick.code]


def same_state(reference, table, column="i"):
    """Two runs of one sample must agree where their sweeps overlap, or the mismatch draw differs."""
    freq, mag = reference
    values = np.abs(complex_column(table, f"{column}_re", f"{column}_im"))
    common = np.intersect1d(np.round(freq), np.round(table["frequency"]))
    if len(common) < 10:
        raise MeasureError("trim and measurement sweeps share too few frequencies")
    a = np.interp(common, freq, mag)
    b = np.interp(common, table["frequency"], values)
    worst = float(np.max(np.abs(a / b - 1)))
    if worst > 1e-3:
        raise MeasureError(f"the measurement run differs from the trim run by {worst:.2%}")


# AC
def bench_ac(corner):
    code, reference = trim(corner)
    measure_ac(corner, code, reference)


def fixed_code(environ):
    """The trim code that signoff passes as the parameter code (a corner's params or --at code=N)."""
    text = environ.get("SIGNOFF_CODE")
    if text is None:
        raise MeasureError("SIGNOFF_CODE is unset, so the bench has no code")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CODE={text} is not a number")
    if not value.is_integer() or int(value) not in CODES:
        raise MeasureError(f"SIGNOFF_CODE={text} is not a trim code from 0 to 15")
    return int(value)


def bench_ac_code(corner):
    """The ac bench at a fixed code, with no trim sweep."""
    measure_ac(corner, fixed_code(os.environ))


def measure_ac(corner, code, reference=None):
    """Figures of the ac deck at one code. With a reference sweep from the trim run, the two must agree."""
    text = deck_text(corner, "ac", {"code": code})
    log = simulate(corner, "ac", text, ["ac_signal.txt", "ac_image.txt"])
    operating = dict(re.findall(r"^(cm_offset_\w+|pin_v|well_ua) = (\S+)$", log.read_text(), re.MULTILINE))
    if len(operating) != 8:
        raise MeasureError(f"ac: the deck printed {len(operating)} of the 8 operating-point figures")
    names = ["frequency", "i_re", "i_im", "q_re", "q_im"]
    signal = read_table(corner.folder / "ac_signal.txt", names, rows=sweep_rows(text))
    image = read_table(corner.folder / "ac_image.txt", names, rows=sweep_rows(text))
    if not np.array_equal(signal["frequency"], image["frequency"]):
        raise MeasureError("signal and image sweeps differ in frequency")
    if reference is not None:
        same_state(reference, signal)

    freq = signal["frequency"]
    signal_i = complex_column(signal, "i_re", "i_im")
    signal_q = complex_column(signal, "q_re", "q_im")
    image_i = complex_column(image, "i_re", "i_im")
    image_q = complex_column(image, "q_re", "q_im")
    transimpedance = np.abs(signal_i) / 1e-6

    # Each figure is printed once found, so a run that stops still shows the ones before
    report("trim_code", code)
    f_peak, zt_peak = peak(freq, transimpedance)
    report("fc_mhz", f_peak / 1e6)
    report("zt_peak_dbohm", zt_peak)
    report("irr_min_db", irr_min(freq, signal_i, image_i, signal_q, image_q))
    report("irr_2m_db", irr_at(freq, signal_i, image_i, signal_q, image_q))
    report("att_3m_db", att(freq, transimpedance))
    low, high = band_edges(freq, transimpedance)
    report("peak_offset_khz", (f_peak - 0.5 * (low + high)) / 1e3)
    report("bandwidth_mhz", (high - low) / 1e6)
    for name, value in operating.items():
        report(name, float(value))


def transimpedance_at(corner, code, frequencies):
    """|Zt| of the I and Q outputs at the given frequencies, from the ac deck's signal sweep."""
    text = deck_text(corner, "ac", {"code": code})
    simulate(corner, "zt", text, ["ac_signal.txt"])
    table = read_table(corner.folder / "ac_signal.txt", ["frequency", "i_re", "i_im", "q_re", "q_im"],
                       rows=sweep_rows(text))
    freq = table["frequency"]
    values = []
    for column in ("i", "q"):
        zt = np.abs(complex_column(table, f"{column}_re", f"{column}_im")) / 1e-6
        values.append([float(np.interp(f, freq, zt)) for f in frequencies])
    return values


# IM3
IM3_RUNS = 4


def bench_im3(corner):
    """Each tone is set to 100 mV at the output at this corner and code, first from the small-signal
    transimpedance and then from the tone levels of the last transient, since the filter compresses."""
    code, _ = trim(corner)
    tones = (1.95e6, 2.05e6)
    zt_i, zt_q = transimpedance_at(corner, code, tones)
    g = unit_g(zt_i + zt_q)
    drive = [0.1 / (0.5 * (a + b)) for a, b in zip(zt_i, zt_q)]
    for run in range(IM3_RUNS):
        text = deck_text(corner, "im3", {"code": code, "tone1": f"{drive[0]:.6e}", "tone2": f"{drive[1]:.6e}"})
        simulate(corner, "im3", text, ["im3.txt", "im3_nodes.txt", "im3_margins.txt", "im3_gds.txt"])
        table = read_table(corner.folder / "im3.txt", ["time", "out_i", "out_q"], stop=tran_stop(text))
        levels = [0.5 * (tone(table["time"], table["out_i"], f, cycles)[0] +
                         tone(table["time"], table["out_q"], f, cycles)[0])
                  for f, cycles in zip(tones, (39, 41))]
        if all(abs(level / 0.1 - 1) < 0.005 for level in levels):
            break
        drive = [current * 0.1 / level for current, level in zip(drive, levels)]
    figure, levels = im3(table["time"], table["out_i"], table["out_q"], *tones)
    report("trim_code", code)
    report("im3_dbc", figure)
    report("im3_runs", run + 1)
    for name, level in levels.items():
        report(f"tone_{name}_mv", level * 1e3)
    for number, current in enumerate(drive, start=1):
        report(f"drive{number}_ua", current * 1e6)
    compression(corner, g, tran_stop(text))


IM3_WINDOW = 20e-6
IM3_WINDOW_CYCLES = {1.85e6: 37, 1.95e6: 39, 2.05e6: 41, 2.15e6: 43, 0.1e6: 2, 4e6: 80}
IM3_GROUPS = [f"{kind}_n{node}" for node in (1, 2, 3) for kind in ("src", "load")]


def unit_g(transimpedances):
    """The unit cell's g from the passband transimpedance, which is 1/(2g).

    Node losses lower the transimpedance, so this g reads high where the loads conduct.
    """
    if len(transimpedances) == 0:
        raise MeasureError("no transimpedance to give the unit g")
    zt = float(np.mean(transimpedances))
    if not np.isfinite(zt) or zt <= 0:
        raise MeasureError(f"a transimpedance of {zt:g} ohm gives no unit g")
    return 1 / (2 * zt)


def most_gds(path, stop, window=IM3_WINDOW):
    """The largest gds of each group of the im3 deck's table, which ends at stop, over the last window, in
    siemens."""
    columns = [f"gds_{group}" for group in IM3_GROUPS]
    table = read_table(path, ["time"] + columns, stop=stop)
    time = table["time"]
    if time[-1] - time[0] < window:
        raise MeasureError(f"{path}: the record is shorter than the {window * 1e6:g} us window")
    inside = time >= time[-1] - window
    return {group: float(table[f"gds_{group}"][inside].max()) for group in IM3_GROUPS}


def worst_over_g(conductances, g):
    """The largest conductance of any group over the unit g."""
    if not conductances:
        raise MeasureError("no conductance to compare with g")
    if not np.isfinite(g) or g <= 0:
        raise MeasureError(f"g of {g:g} S is not positive")
    return max(conductances.values()) / g


def compression(corner, g, stop):
    """Where the filter compresses: tones, IM3 and common-mode ripple of every node over the 20 us
    window, and the least saturation margin and largest gds of the sources fed by each node and of the
    loads on it, the gds against the unit g. The im3 deck's tables end at stop."""
    sides = [f"n{node}{channel}{side}" for node in (1, 2, 3) for channel in "iq" for side in "pn"]
    nodes = read_table(corner.folder / "im3_nodes.txt", ["time"] + sides, stop=stop)
    time = nodes["time"]
    level = lambda values, f: tone(time, values, f, IM3_WINDOW_CYCLES[f])[0]
    for node in (1, 2, 3):
        tones_i, tones_q, products, ripple_slow, ripple_fast = [], [], [], [], []
        for channel, tones in (("i", tones_i), ("q", tones_q)):
            plus, minus = nodes[f"n{node}{channel}p"], nodes[f"n{node}{channel}n"]
            difference, common = plus - minus, 0.5 * (plus + minus)
            tones += [level(difference, f) for f in (1.95e6, 2.05e6)]
            products.append(max(level(difference, f) for f in (1.85e6, 2.15e6)) / min(tones[-2:]))
            ripple_slow.append(level(common, 0.1e6))
            ripple_fast.append(level(common, 4e6))
        report(f"n{node}_tone1_mv", 500 * (tones_i[0] + tones_q[0]))
        report(f"n{node}_tone2_mv", 500 * (tones_i[1] + tones_q[1]))
        report(f"n{node}_im3_dbc", 20 * np.log10(max(products)))
        report(f"n{node}_cm_ripple_100k_mv", 1e3 * max(ripple_slow))
        report(f"n{node}_cm_ripple_4m_mv", 1e3 * max(ripple_fast))
        low = min(min(nodes[f"n{node}{c}{s}"][time >= time[-1] - IM3_WINDOW]) for c in "iq" for s in "pn")
        high = max(max(nodes[f"n{node}{c}{s}"][time >= time[-1] - IM3_WINDOW]) for c in "iq" for s in "pn")
        report(f"n{node}_lowest_v", low)
        report(f"n{node}_highest_v", high)
    groups = [f"margin_{group}" for group in IM3_GROUPS]
    margins = read_table(corner.folder / "im3_margins.txt", ["time"] + groups, stop=stop)
    window = margins["time"] >= margins["time"][-1] - IM3_WINDOW
    for group in groups:
        report(f"{group.replace('margin_', 'least_margin_')}_mv", 1e3 * margins[group][window].min())

    conductances = most_gds(corner.folder / "im3_gds.txt", stop)
    for group, value in conductances.items():
        report(f"most_gds_{group}_us", value * 1e6)
    report("g_us", g * 1e6)
    report("gds_over_g_worst", worst_over_g(conductances, g))


# POWER-UP TRANSIENT
# The trim register acts in the tran deck: reset at power-up, then one bus write of the trimmed code.
REGISTER_SOURCE = ROOT / "rtl" / "bif_trim.sv"
REGISTER = ROOT / "build" / "rtl" / "bif_trim.vvp"
REGISTER_COPY = "bif_trim.vvp"  # in the run folder, as the tran deck names it
RESET_CODE = 7
WRITE_EDGE = 3.05e-6
TRAN_WINDOW = 10e-6
PINS = ["pin3", "pin2", "pin1", "pin0"]
LOGIC_MARGIN = 0.1  # of the supply, for a pin read as a logic level or taken as settled

# Icarus and d_cosim print these for a register that did not run, and ngspice carries on
COSIM_FATAL = re.compile(r"unable to open|can not be reused|mismatched xspice|time reversal", re.IGNORECASE)


def compiled_register():
    """The Icarus build of bif_trim, which must be newer than its source."""
    if not REGISTER.is_file():
        raise MeasureError(f"{REGISTER} is missing, so the trim register cannot run (make rtl builds it)")
    if REGISTER.stat().st_mtime < REGISTER_SOURCE.stat().st_mtime:
        raise MeasureError(f"{REGISTER} is older than {REGISTER_SOURCE} (make rtl rebuilds it)")


def place_register(folder):
    """Copy the compiled register into the run folder, where the tran deck opens it by a relative path."""
    compiled_register()
    shutil.copyfile(REGISTER, Path(folder) / REGISTER_COPY)


def tran_run(corner, name, params):
    """One run of the tran deck, its record kept as tran_NAME.txt. Icarus's messages in the log fail it."""
    text = deck_text(corner, "tran", params)
    # the tran line takes its stop from .param stop through .csparam
    stop = re.findall(r"^\.param\s+stop\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(stop) != 1:
        raise MeasureError(f"the tran deck sets its stop {len(stop)} times, not once")
    log = simulate(corner, f"tran_{name}", text, ["tran.txt"])
    bad = [line for line in log.read_text().splitlines() if COSIM_FATAL.search(line)]
    if bad:
        raise MeasureError(f"tran_{name}: {bad[0].strip()} (see {log})")
    record = corner.folder / f"tran_{name}.txt"
    (corner.folder / "tran.txt").replace(record)
    return read_table(record, ["time", "out_i", "out_q", "supply"] + PINS, stop=spice_number(stop[0]))


def pin_code(table, index):
    """The code on the trim pins at one sample, each pin within the logic margin of a rail."""
    supply = table["supply"][index]
    code = 0
    for pin in PINS:
        level = table[pin][index]
        if abs(level) <= LOGIC_MARGIN * supply:
            bit = 0
        elif abs(level - supply) <= LOGIC_MARGIN * supply:
            bit = 1
        else:
            raise MeasureError(f"{pin} is {level:.3f} V at {table['time'][index] * 1e6:.3f} us with the supply "
                               f"at {supply:.3f} V, so it is no logic level")
        code = 2 * code + bit
    return code


def register_state(table, written):
    """Code held after reset, code held at the end, and the time at which every pin has settled."""
    time = table["time"]
    before_write = int(np.searchsorted(time, WRITE_EDGE - 100e-9))
    if not 0 < before_write < len(time):
        raise MeasureError("the record does not cover the register write")
    after_reset = pin_code(table, before_write)
    if after_reset != RESET_CODE:
        raise MeasureError(f"the register held code {after_reset} after reset, not {RESET_CODE}")
    held = pin_code(table, len(time) - 1)
    if held != written:
        raise MeasureError(f"the register holds code {held} at the end, not the code written ({written})")
    band = LOGIC_MARGIN * table["supply"][-1]
    away = np.zeros(len(time), dtype=bool)
    for pin in PINS:
        away |= np.abs(table[pin] - table[pin][-1]) > band
    settled = time[np.flatnonzero(away)[-1] + 1] if away.any() else time[0]
    if settled > time[-1] - TRAN_WINDOW:
        raise MeasureError(f"the trim pins settle at {settled * 1e6:.2f} us, inside the measurement window")
    return after_reset, held, settled


def bench_tran(corner):
    code, _ = trim(corner)
    place_register(corner.folder)
    runs, states = {}, {}
    for name, phase in (("signal", 90), ("image", 270)):
        params = {"code": code, "phase_i": phase, "write_edge": f"{WRITE_EDGE:g}"}
        runs[name] = tran_run(corner, name, params)
        states[name] = register_state(runs[name], code)
    after_reset, held, settled = states["signal"]
    signal, image = runs["signal"], runs["image"]
    rejection = irr_tran(signal["time"], signal["out_i"], signal["out_q"], image["out_i"], image["out_q"],
                         window=TRAN_WINDOW, image_time=image["time"])
    report("trim_code", code)
    report("reset_code", after_reset)
    report("register_code", held)
    report("write_settled_us", settled * 1e6)
    report("irr_2m_db", rejection)


# NOISE
def bench_noise(corner):
    """Output noise referred to one input pair, in mixed-mode current, with both pairs noisy."""
    code, _ = trim(corner)
    outputs = ["noise_gain_ii.txt", "noise_gain_qi.txt", "noise_out.txt"]
    text = deck_text(corner, "noise", {"code": code})
    simulate(corner, "noise", text, outputs)
    own = read_table(corner.folder / outputs[0], ["frequency", "ii_re", "ii_im"], rows=sweep_rows(text))
    other = read_table(corner.folder / outputs[1], ["frequency", "qi_re", "qi_im"], rows=sweep_rows(text))
    noise = read_table(corner.folder / outputs[2], ["frequency", "onoise_spectrum"], rows=sweep_rows(text, "noise"))
    freq = own["frequency"]
    for table in (other, noise):
        if table["frequency"].shape != freq.shape or not np.allclose(table["frequency"], freq):
            raise MeasureError("noise and gain sweeps differ in frequency")
    z_own = complex_column(own, "ii_re", "ii_im") / 1e-6
    z_other = complex_column(other, "qi_re", "qi_im") / 1e-6
    report("trim_code", code)
    report("in_pa", input_noise(freq, noise["onoise_spectrum"], z_own, z_other) * 1e12)
    report("zt_ii_kohm", float(np.interp(2e6, freq, np.abs(z_own))) / 1e3)
    report("zt_qi_kohm", float(np.interp(2e6, freq, np.abs(z_other))) / 1e3)


# COMMON-MODE LOOPS
LOOPS = [("xpole1", "cmfb_i"), ("xpole1", "cmfb_q"), ("xpole2", "cmfb_i"),
         ("xpole2", "cmfb_q"), ("xpole3", "cmfb_i"), ("xpole3", "cmfb_q")]


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    return match.group(1).split()


def broken_top():
    """The top with every CMFB output cut from its load line by a probe, only one of which is driven.

    Loop k's load line (the loads and, on node 1, the receiver's folded sources) is renamed probe_bk and
    the amplifier output probe_ak, with the probe between them.
    """
    lines = (ROOT / "ip" / "bitimage_filter.sp").read_text().splitlines()
    probes = []
    for number, (instance, port) in enumerate(LOOPS, start=1):
        pole = instance.replace("xpole", "bif_pole")
        ports = subckt_ports((ROOT / "ip" / f"{pole}.sp").read_text(), pole)
        index = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(index) != 1:
            raise MeasureError(f"the top has no single instance {instance}")
        position = ports.index(port) + 1
        load_line = lines[index[0]].split()[position]
        for i, line in enumerate(lines):
            if not line.startswith(("*", ".")):
                lines[i] = " ".join(f"probe_b{number}" if token == load_line else token for token in line.split())
        tokens = lines[index[0]].split()
        tokens[position] = f"probe_a{number}"
        lines[index[0]] = " ".join(tokens)
        probes += [f"vbreak{number} probe_a{number} probe_b{number} dc 0 ac {{inject_v*(loop=={number})}}",
                   f"ibreak{number} 0 probe_b{number} dc 0 ac {{inject_i*(loop=={number})}}"]
    end = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(end) != 1:
        raise MeasureError("the top has no single .ends")
    return "\n".join(lines[:end[0]] + probes + lines[end[0]:]) + "\n"


def bench_cmfb(corner):
    code, _ = trim(corner)
    (corner.folder / "broken_top.sp").write_text(broken_top())
    outputs = [f"cmfb_{kind}{number}.txt" for number in range(1, 7) for kind in "vi"]
    text = deck_text(corner, "cmfb", {"code": code})
    simulate(corner, "cmfb", text, outputs)
    rows = sweep_rows(text)
    margins = []
    for number, (instance, port) in enumerate(LOOPS, start=1):
        voltage = read_table(corner.folder / f"cmfb_v{number}.txt", ["frequency", "a_re", "a_im", "b_re", "b_im"],
                             rows=rows)
        current = read_table(corner.folder / f"cmfb_i{number}.txt", ["frequency", "i_re", "i_im"], rows=rows)
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise MeasureError("the two injection runs differ in frequency")
        loop = return_ratio(complex_column(voltage, "a_re", "a_im"), complex_column(voltage, "b_re", "b_im"),
                            complex_column(current, "i_re", "i_im"))
        unity, margin = phase_margin(voltage["frequency"], loop)
        name = f"{instance.replace('xpole', 'node')}{port[-1]}"
        report(f"pm_{name}_deg", margin)
        report(f"unity_{name}_mhz", unity / 1e6)
        report(f"dc_gain_{name}_db", 20 * np.log10(abs(loop[0])))
        margins.append(margin)
    report("trim_code", code)
    report("pm_min_deg", min(margins))


# UNIT CELL
GM_WANTED = ["ib_ua", "g_us", "phase_2m_deg", "g_flat_pct", "ipeak_ua", "im3_dbc", "gout_ns",
             "vds_margin_mv_source", "vds_margin_mv_input", "vds_margin_mv_load", "triode_overdrive_mv",
             "gds_max_us_source", "gds_max_us_load"]


def gm_figures(text):
    """Every figure of the gm deck's log, in printed order, with the wanted ones present."""
    figures = []
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            figures.append((name, float(value)))
        except ValueError:
            raise MeasureError(f"gm: {name} = {value} is not a number")
    found = dict(figures)
    missing = [name for name in GM_WANTED if name not in found]
    if missing:
        raise MeasureError(f"gm: the deck printed no {', '.join(missing)}")

    # The deck starts both at zero, so a gds that was never read stays there
    for name in ("gds_max_us_source", "gds_max_us_load"):
        if not found[name] > 0:
            raise MeasureError(f"gm: {name} = {found[name]:g} is not positive")
    return figures


def bench_gm(corner):
    """One cell at the code that this corner's trim picks for the whole filter; the deck prints its figures."""
    code, _ = trim(corner)
    log = simulate(corner, "gm", deck_text(corner, "gm", {"code": code}), [])
    figures = gm_figures(log.read_text())
    report("trim_code", code)
    for name, value in figures:
        report(name, value)


# SUPPLY CURRENT
def printed(text, name):
    """The one value that a deck printed as 'name = value', which must be a finite number."""
    values = re.findall(rf"^{name} = (.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"the log holds {len(values)} lines of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} = {values[0]} is not a number")
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def bench_idd(corner):
    """Supply current at the code that this corner's trim picks."""
    code, _ = trim(corner)
    log = simulate(corner, "idd", deck_text(corner, "idd", {"code": code}), [])
    idd = printed(log.read_text(), "idd_ua")
    report("trim_code", code)
    report("idd_ua", idd)


# NODE ADMITTANCES
NODES = ["1i", "2i", "3i", "1q", "2q", "3q"]


def bench_nodes(corner):
    """The filter's 6 x 6 admittance matrix at 2 MHz, in mixed-mode terms (i(p) per differential volt).

    Its diagonal gives each node's capacitance and loss, and the off-diagonal terms the unit g, which is
    how the MIM capacitors are set to C1, C2, C3 with every parasitic counted.
    """
    code, _ = trim(corner)
    outputs = [f"nodes_{number}.txt" for number in range(1, 7)]
    text = deck_text(corner, "nodes", {"code": code})
    simulate(corner, "nodes", text, outputs)
    columns = [f"v{name}_{part}" for name in NODES for part in ("re", "im")]
    impedance = None
    for column, output in enumerate(outputs):
        table = read_table(corner.folder / output, ["frequency"] + columns, rows=sweep_rows(text))
        freq = table["frequency"]
        if impedance is None:
            impedance = np.zeros((len(freq), 6, 6), dtype=complex)
        for row, name in enumerate(NODES):
            # 0.5 A into each side is 0.5 A of mixed-mode current
            impedance[:, row, column] = (table[f"v{name}_re"] + 1j * table[f"v{name}_im"]) / 0.5
    middle = int(np.argmin(np.abs(freq - 2e6)))
    admittance = np.linalg.inv(impedance[middle])
    omega = 2 * np.pi * freq[middle]
    g = -admittance[1, 0].real
    report("trim_code", code)
    report("g_us", g * 1e6)
    report("coupling1_over_g", admittance[0, 3].real / g)
    report("coupling2_over_g", admittance[1, 4].real / g)
    report("coupling3_over_g", admittance[2, 5].real / g)
    report("phase_g_deg", float(np.degrees(np.angle(-admittance[1, 0]))))
    for index, name in enumerate(NODES[:3]):
        report(f"c{name[0]}_pf", admittance[index, index].imag / omega * 1e12)
        report(f"gnode{name[0]}_over_g", admittance[index, index].real / g)


BENCHES = {"gm": bench_gm, "nodes": bench_nodes, "ac": bench_ac, "ac_code": bench_ac_code, "im3": bench_im3, "idd": bench_idd, "tran": bench_tran, "noise": bench_noise, "cmfb": bench_cmfb}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Corner())
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
