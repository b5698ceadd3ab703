#!/usr/bin/env python3
"""Real-number model of odisyn against its transistors.

python3 benches/model.py agreement    the model's INL against the transistors' at the same seed,
                                      its full-scale error and its DEM figures
python3 benches/model.py yield        INL yield of 200 model arrays
python3 benches/model.py step FILE    the model's settling against the settle bench's step

agreement and yield run as command benches in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_RANGE_HIGH set; step runs after the settle bench on the waveform it wrote.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "spice"))
import linearity  # noqa: E402
import odisyn_core  # noqa: E402
from kit import mismatch_params  # noqa: E402
from montecarlo import CELLS, cell_on  # noqa: E402
from unit import sigma_unit  # noqa: E402

LOAD_OHM = 1e3
LSB = {0: linearity.NOMINAL_FULL_SCALE["low"] / (linearity.CODES - 1),
       1: linearity.NOMINAL_FULL_SCALE["high"] / (linearity.CODES - 1)}
UNIT_W, UNIT_L = (float(value) for value in re.match(r"w=([\d.]+)u l=([\d.]+)u", odisyn_core.UNIT).groups())
BINARY_CODES = [1, 2, 4, 8]
UNARY_CODES = [16 * k for k in range(1, 16)]
CELL_CODES = BINARY_CODES + UNARY_CODES
YIELD_SEEDS = 200
YIELD_LIMIT_LSB = 0.5

# outputs held through shorted loads: at 0 V for the cell currents, and at the top of the
# column's swing for their conductance; each level with its code sweeps
HELD_FILES = ("held_0v.txt", "held_380mv.txt")
# At 0 V every jump of 16 codes falls back to gmin stepping, which costs more than a sweep of
# every code, so that level sweeps them all.
AGREEMENT_HELD = ((0.0, ((0, 255, 1),)), (0.38, ((0, 8, 1), (16, 240, 16))))
YIELD_HELD = ((0.0, ((0, 255, 255),)), (0.38, ((0, 255, 255),)))

DEM_UPDATES = 15

# the settle bench: each step's edge is searched from 5 ns before it, its start read 1 ns before
# it, its final value 0.1 ns before the next switching edge and its settling searched up to 1 ns
# before that edge
EDGE_LEAD_NS = 5.0
FINAL_LEAD_NS = 0.1
SEARCH_LEAD_NS = 1.0
START_LEAD_NS = 1.0
SETTLE_STEPS_NS = ((120.0, 320.0), (320.0, 520.0))
SETTLE_BAND_LSB = 0.5
DECK_AGREEMENT_NS = 0.005

# step fit: tau over the tail between 5% and 0.1% of the step, the dead time at 2%
TAIL_FIRST = 0.05
TAIL_LAST = 0.001
DELAY_SHARE = 0.02

# the model's harness switches update u at 40 + 20 u ns
HARNESS_FIRST_NS = 40.0
HARNESS_PERIOD_NS = 20.0
STEP_LEAD_UPDATES = 2
STEP_HOLD_UPDATES = 10
TRACE_STEP_NS = 0.01

# a unit and its cascode beside the core, at the core's bias, with 0.38 V out
REPLICA = """
XREPLICA REPLICA_S VBP VDD VDD sg13_lv_pmos w={w}u l={l}u ng=1
XREPLICA_CASCODE REPLICA_D VBC REPLICA_S VDD sg13_lv_pmos w={cascode_w}u l=0.25u ng=1
VREPLICA REPLICA_D 0 0.38
"""

REPLICA_PRINT = """
alter vcode dc = 255
op
let gm = @n.xreplica.nsg13_lv_pmos[gm]
let ids = abs(@n.xreplica.nsg13_lv_pmos[ids])
echo "replica $&gm $&ids" >> replica.txt
"""


class ModelBenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelBenchError(f"{name} is not set")
    return value


def deck(title, body, control):
    # the static DAC has no latches, whose loop stops a DC sweep, so B sources drive each
    # switch gate from the code through the on-resistance of the latch driver
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/benches/{name}" for name in
              ("environment.inc", "static_code.inc", "static_dac.inc")]
    return "\n".join(lines) + body + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"


def ngspice(folder, name, text, written=()):
    # wrdata and echo append, so files of an earlier run in the folder go first
    for stale in written:
        (folder / stale).unlink(missing_ok=True)
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", text,
                                           re.MULTILINE | re.IGNORECASE):
        raise ModelBenchError(f"ngspice failed on {name}, see {log}")


def loaded_control():
    """The sweep of every code into the 1 kOhm loads, which the model is compared with."""
    return """
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.txt i(vmp) i(vmn)
"""


def held_control(levels):
    """Both outputs held at each voltage through shorted loads, over the codes of its sweeps."""
    text = "\nset wr_singlescale\nset appendwrite\nalter rlp = 1m\nalter rln = 1m\n"
    for (volts, sweeps), name in zip(levels, HELD_FILES):
        text += f"alter vmp dc = {volts}\nalter vmn dc = {volts}\n"
        for start, stop, step in sweeps:
            text += f"dc vcode {start} {stop} {step}\nwrdata {name} v(ioutp) v(ioutn) i(vmp) i(vmn)\n"
    return text


def read_held(path):
    """Code to (V+, V-, I+, I-) of one held sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelBenchError(f"{path}: {error}") from None
    if table.shape[1] != 5 or not np.all(np.isfinite(table)):
        raise ModelBenchError(f"{path}: expected 5 finite columns, found {table.shape[1]}")
    rows = {}
    for code, *values in table:
        if code != round(code) or round(code) in rows:
            raise ModelBenchError(f"{path}: code {code:g} is not a whole code or repeats")
        rows[int(round(code))] = tuple(values)
    return rows


def read_fields(path, tag, count):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise ModelBenchError(f"{path}: '{line}' does not hold {count} numbers")
            return [float(field) for field in fields[1:]]
    raise ModelBenchError(f"{path}: no '{tag}' line")


def solve_cells(values):
    """Each cell's share of a quantity read at codes 1, 2, 4, 8 and 16 k with those cells on."""
    missing = [code for code in CELL_CODES if code not in values]
    if missing:
        raise ModelBenchError(f"no reading at codes {missing}")
    steering = np.array([cell_on(code) for code in CELL_CODES])
    return np.linalg.solve(steering, np.array([values[code] for code in CELL_CODES]))


def cell_sources(i_plus, conductances, less_code_zero=False):
    """Each cell's current at 0 V out, from I+ into the load at codes 1, 2, 4, 8 and 16 k.

    I+(code) = sum over cells on of (I0 - G V+), with V+ = R I+. With less_code_zero, I+ at
    code 0, the leakage of every switch that is off, is taken from each reading first.
    """
    corrected = {code: i_plus[code] * (1 + LOAD_OHM * (cell_on(code) @ conductances))
                 for code in CELL_CODES + ([0] if less_code_zero else [])}
    zero = corrected.pop(0, 0.0)
    return solve_cells({code: value - zero for code, value in corrected.items()})


def held_cells(rows):
    """Each cell's current into held outputs, the mean of what it gives on each side.

    Every reading is taken against code 0: what the codes that steer a cell to IOUTP add to I+,
    and what they take from I-. An off switch leaks into its output, at 85 C enough to move the
    model's INL by 0.03 LSB at the low range, and the difference leaves that leakage out.
    """
    missing = [code for code in [0] + CELL_CODES if code not in rows]
    if missing:
        raise ModelBenchError(f"no held reading at codes {missing}")
    plus = solve_cells({code: rows[code][2] - rows[0][2] for code in CELL_CODES})
    minus = solve_cells({code: rows[0][3] - rows[code][3] for code in CELL_CODES})
    return (plus + minus) / 2


def held_volts(rows):
    return float(np.mean([[row[0], row[1]] for row in rows.values()]))


def held_span(low, high):
    """The rise of the held outputs from the low sweep to the high one."""
    span = held_volts(high) - held_volts(low)
    if span <= 0:
        raise ModelBenchError(f"the held outputs rise by {span:g} V between the two sweeps")
    return span


def cells_from_held(low, high):
    """Cell currents at 0 V out and conductances, from the outputs held at two voltages."""
    span = held_span(low, high)
    at_low = held_cells(low)
    at_high = held_cells(high)
    conductances = (at_low - at_high) / span
    return at_low + conductances * held_volts(low), conductances


def write_parameters(path, sets):
    with open(path, "w") as out:
        for sources, conductances in sets:
            for source, conductance in zip(sources, conductances):
                out.write(f"{source:.9e} {conductance:.9e}\n")


def write_schedule(path, updates):
    """One update a line: the code and DEM."""
    with open(path, "w") as out:
        for code, dem in updates:
            out.write(f"{code} {dem}\n")


def run_schedule(folder, parameters, sets, schedule, range_high, tau_ns=0.0, delay_ns=0.0, step_ns=None,
                 trace=None):
    """The model through every update of the schedule, for each parameter set.

    Returns I+ and I- at the end of each update, shaped [set, update]. With trace, the harness
    also writes time, CLK, I+ and I- at every change of any of them into that file.
    """
    updates = len(Path(schedule).read_text().split("\n")) - 1
    binary = folder / "model_run.vvp"
    sources = [ROOT / "rtl" / "odisyn_logic.sv", ROOT / "rtl" / "odisyn_model.sv",
               ROOT / "benches" / "model_run.sv"]
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "model_run",
               f"-Pmodel_run.TAU_NS={tau_ns}", f"-Pmodel_run.DELAY_NS={delay_ns}"]
    if step_ns is not None:
        command.append(f"-Pmodel_run.STEP_NS={step_ns}")
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    readings = folder / "model_readings.txt"
    arguments = [f"+parameters={parameters}", f"+schedule={schedule}", f"+readings={readings}",
                 f"+sets={sets}", f"+range_high={range_high}"]
    if trace is not None:
        arguments.append(f"+trace={trace}")
    ran = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise ModelBenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    table = np.loadtxt(readings, ndmin=2)
    if table.shape != (sets * updates, 6):
        raise ModelBenchError(f"{readings}: {table.shape[0]} readings, expected {sets * updates}")
    return table[:, 4].reshape(sets, updates), table[:, 5].reshape(sets, updates)


def run_model(folder, parameters, sets, range_high):
    """I+ minus I- of every code in turn with DEM at 0, shaped [set, code]."""
    schedule = folder / "model_schedule.txt"
    write_schedule(schedule, [(code, 0) for code in range(linearity.CODES)])
    plus, minus = run_schedule(folder, parameters, sets, schedule, range_high)
    return plus - minus


def dem_levels(folder, parameters, range_high):
    """I+ minus I- of every code held for DEM_UPDATES updates with DEM at 1, shaped [code, update]."""
    schedule = folder / "model_dem_schedule.txt"
    write_schedule(schedule, [(code, 1) for code in range(linearity.CODES) for _ in range(DEM_UPDATES)])
    plus, minus = run_schedule(folder, parameters, 1, schedule, range_high)
    return (plus - minus).reshape(linearity.CODES, DEM_UPDATES)


def dem_figures(levels):
    """Fit of the average over each code's updates, and the largest ripple in that fit's LSB."""
    fit = linearity.endpoint_fit(levels.mean(axis=1))
    ripple = (levels.max(axis=1) - levels.min(axis=1)) / fit.lsb
    return fit, float(ripple.max()), int(np.argmax(ripple))


def full_scale_error_pct(difference, range_high):
    """The ramp bench's full-scale error, of I+ minus I- at codes 0 and 255."""
    difference = np.asarray(difference, dtype=float)
    name = linearity.range_name(str(range_high))
    return 100 * linearity.judge_ramp(difference, difference, name).full_scale_error


def range_high():
    value = environment("SIGNOFF_RANGE_HIGH")
    if float(value) not in (0.0, 1.0):
        raise ModelBenchError(f"SIGNOFF_RANGE_HIGH is {value}, not 0 or 1")
    return int(float(value))


def agreement(folder):
    high = range_high()
    ngspice(folder, "transistors.sp",
            deck("odisyn model bench, transistors", "\n", loaded_control() + held_control(AGREEMENT_HELD)),
            ("linearity.txt",) + HELD_FILES)
    table, transistor = linearity.measure(folder / "linearity.txt")
    sources, conductances = cells_from_held(*(read_held(folder / name) for name in HELD_FILES))

    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, [(sources, conductances)])
    difference = run_model(folder, parameters, 1, high)[0]
    model = linearity.endpoint_fit(difference)
    dem, ripple, ripple_code = dem_figures(dem_levels(folder, parameters, high))

    gap = np.abs(model.inl - transistor.inl)
    units = np.array(CELLS, dtype=float)
    print(f"unit_conductance_ns = {np.mean(conductances / units) * 1e9:.5f}")
    print(f"transistor_inl_lsb = {transistor.worst_inl()[0]:.4f}")
    print(f"model_inl_lsb = {model.worst_inl()[0]:.4f}")
    print(f"model_dnl_lsb = {model.worst_dnl()[0]:.4f}")
    print(f"worst_code = {int(np.argmax(gap))}")
    print(f"inl_agreement_lsb = {gap.max():.5f}")
    print(f"full_scale_error_pct = {full_scale_error_pct(difference, high):.3f}")
    print(f"dem_inl_lsb = {dem.worst_inl()[0]:.4f}")
    print(f"dem_dnl_lsb = {dem.worst_dnl()[0]:.4f}")
    print(f"dem_ripple_lsb = {ripple:.4f}")
    print(f"dem_ripple_code = {ripple_code}")


def analytic_yield(sigma, limit_lsb):
    """The INL-yield bound read backwards: P(|N(0, 1)| <= limit / (2^(N/2) sigma)), in unit steps."""
    bound = (limit_lsb / 2) / (math.sqrt(2 ** 8) * sigma)
    return math.erf(bound / math.sqrt(2))


def unit_conductance(low, high):
    """One unit's output conductance from the full scale on each side, held at two voltages."""
    span = held_span(low, high)
    top = linearity.CODES - 1
    plus = low[top][2] - high[top][2]
    minus = low[0][3] - high[0][3]
    return (plus + minus) / 2 / span / sum(CELLS)


def model_yield(folder):
    high = range_high()
    body = REPLICA.format(w=UNIT_W, l=UNIT_L, cascode_w=odisyn_core.CASCODE_W)
    ngspice(folder, "transistors.sp",
            deck("odisyn model yield bench, unit and output conductance", body,
                 REPLICA_PRINT + held_control(YIELD_HELD)),
            ("replica.txt",) + HELD_FILES)
    unit = unit_conductance(*(read_held(folder / name) for name in HELD_FILES))
    gm, ids = read_fields(folder / "replica.txt", "replica", 2)
    sigma = sigma_unit(UNIT_W, UNIT_L, gm / ids, mismatch_params())

    weights = np.array(CELLS, dtype=float)
    sets = []
    for seed in range(1, YIELD_SEEDS + 1):
        draw = np.random.default_rng(seed).standard_normal(len(CELLS))
        sources = weights * LSB[high] * (1 + sigma * draw / np.sqrt(weights))
        sets.append((sources, unit * weights))
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, sets)
    curves = run_model(folder, parameters, YIELD_SEEDS, high)
    worst = np.array([linearity.endpoint_fit(curve).worst_inl()[0] for curve in curves])
    np.savetxt(folder / "model_yield.txt", worst, fmt="%.5f")

    print(f"unit_gm_id = {gm / ids:.3f}")
    print(f"unit_sigma_pct = {100 * sigma:.4f}")
    print(f"unit_conductance_ns = {unit * 1e9:.5f}")
    print(f"inl_p50_lsb = {np.percentile(worst, 50):.4f}")
    print(f"inl_p99_lsb = {np.percentile(worst, 99):.4f}")
    print(f"analytic_yield_pct = {100 * analytic_yield(sigma, YIELD_LIMIT_LSB):.2f}")
    print(f"inl_yield_pct = {100 * np.mean(worst <= YIELD_LIMIT_LSB):.2f}")


def crossing(time, values, level, falling, start, stop=math.inf, last=False):
    """When values cross level in one direction between start and stop, linearly interpolated.

    As ngspice's meas finds it, the first crossing or the last. Two points at one time make a
    vertical edge, which crosses at that time.
    """
    inside = np.flatnonzero((time[1:] >= start) & (time[1:] <= stop)) + 1
    before, after = values[inside - 1], values[inside]
    if falling:
        found = inside[(before > level) & (after <= level)]
    else:
        found = inside[(before < level) & (after >= level)]
    if found.size == 0:
        raise ModelBenchError(f"nothing crosses {level:g} between {start:g} and {stop:g}")
    k = found[-1] if last else found[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def settling(time, difference, clock_time, clock, steps):
    """Settling of each step to SETTLE_BAND_LSB from its switching CLK edge, as the settle bench
    measures it.

    steps holds each step's switching time and the next one's, the first step from code 0 to 255
    and the second back; the LSB is the swing between their final values over 510.
    """
    half = 0.5 * clock.max()
    finals = [value_at(time, difference, following - FINAL_LEAD_NS) for _, following in steps]
    if finals[0] <= finals[1]:
        raise ModelBenchError("I+ minus I- does not rise from code 0 to 255")
    band = SETTLE_BAND_LSB * abs(finals[0] - finals[1]) / linearity.STEPS
    results = []
    for (switching, following), final in zip(steps, finals):
        edge = crossing(clock_time, clock, half, True, switching - EDGE_LEAD_NS)
        settled = crossing(time, np.abs(difference - final), band, True, switching - EDGE_LEAD_NS,
                           following - SEARCH_LEAD_NS, last=True)
        results.append((edge, settled - edge, final))
    return results


def fit_step(time, difference, edge, start, final, stop):
    """Time constant and dead time of one step from its switching edge.

    tau is the least-squares log slope of the error over the tail, from the first sample below
    TAIL_FIRST of the step after the last one above it down to the last sample at or above
    TAIL_LAST. The dead time is the first time the signed progress passes DELAY_SHARE, less
    a single pole's own time to that share.
    """
    window = (time > edge) & (time < stop)
    times = time[window]
    progress = (difference[window] - start) / (final - start)
    error = np.abs(1 - progress)
    above = np.flatnonzero(error > TAIL_FIRST)
    first = above[-1] + 1 if above.size else 0
    reached = np.flatnonzero(error[first:] >= TAIL_LAST)
    if reached.size < 2:
        raise ModelBenchError(f"the step after {edge:.3f} ns has no tail between "
                              f"{TAIL_FIRST:g} and {TAIL_LAST:g} of its size")
    tail = slice(first, first + reached[-1] + 1)
    slope = np.polyfit(times[tail], np.log(error[tail]), 1)[0]
    if slope >= 0:
        raise ModelBenchError(f"the step after {edge:.3f} ns does not decay")
    tau = -1 / slope
    moved = crossing(times, progress, DELAY_SHARE, False, edge)
    return tau, moved - edge - tau * math.log(1 / (1 - DELAY_SHARE))


def read_step(path):
    """Time in ns, I+ minus I- and CLK of the settle bench's waveform."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"{path}: {error}") from None
    if table.shape[1] != 4 or not np.all(np.isfinite(table)) or np.any(table[:, 0] != table[:, 2]):
        raise ModelBenchError(f"{path}: expected time, I+ minus I-, time, CLK on one time scale")
    return table[:, 0] * 1e9, table[:, 1], table[:, 3]


def step_figures(time, difference, clock, steps):
    """Settling, tau and dead time of each step of one waveform, in ns."""
    figures = []
    for (edge, settled, final), (switching, following) in zip(
            settling(time, difference, time, clock, steps), steps):
        start = value_at(time, difference, switching - START_LEAD_NS)
        tau, delay = fit_step(time, difference, edge, start, final, following - SEARCH_LEAD_NS)
        figures.append((settled, tau, delay))
    return figures


def read_trace(path, grid):
    """The harness's trace: I+ minus I- on the grid, held from each change, and CLK with its
    edges vertical."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"{path}: {error}") from None
    if table.shape[1] != 4:
        raise ModelBenchError(f"{path}: expected time, CLK, I+ and I-")
    picoseconds = np.round(table[:, 0] * 1e3).astype(np.int64)
    index = np.searchsorted(picoseconds, np.round(grid * 1e3).astype(np.int64), side="right") - 1
    if np.any(index < 0):
        raise ModelBenchError(f"{path}: the trace starts after the grid")
    difference = table[index, 2] - table[index, 3]
    edges = np.flatnonzero(np.diff(table[:, 1]) != 0) + 1
    clock_time = [table[0, 0]]
    clock = [table[0, 1]]
    for k in edges:
        clock_time += [table[k, 0], table[k, 0]]
        clock += [table[k - 1, 1], table[k, 1]]
    return difference, np.array(clock_time), np.array(clock)


def model_step(folder, tau_ns, delay_ns, high):
    """Settling of the model with tau and dead time over the same code steps, in ns."""
    parameters = folder / "model_step_parameters.txt"
    schedule = folder / "model_step_schedule.txt"
    trace = folder / "model_step_trace.txt"
    write_parameters(parameters, [(LSB[high] * np.array(CELLS, dtype=float), np.zeros(len(CELLS)))])
    codes = [0] * STEP_LEAD_UPDATES + [255] * STEP_HOLD_UPDATES + [0] * STEP_HOLD_UPDATES
    write_schedule(schedule, [(code, 0) for code in codes])
    run_schedule(folder, parameters, 1, schedule, high, tau_ns=tau_ns, delay_ns=delay_ns,
                 step_ns=TRACE_STEP_NS, trace=trace)

    switching = [HARNESS_FIRST_NS + HARNESS_PERIOD_NS * update
                 for update in (STEP_LEAD_UPDATES, STEP_LEAD_UPDATES + STEP_HOLD_UPDATES, len(codes))]
    grid = np.arange(round(HARNESS_FIRST_NS / TRACE_STEP_NS), round(switching[-1] / TRACE_STEP_NS) + 1) * TRACE_STEP_NS
    difference, clock_time, clock = read_trace(trace, grid)
    steps = list(zip(switching[:-1], switching[1:]))
    return [settled for _, settled, _ in settling(grid, difference, clock_time, clock, steps)]


def deck_settling(folder):
    """The settle bench's own settling_ns, from its log."""
    log = folder / "run.log"
    if not log.exists():
        raise ModelBenchError(f"{log}: no such file")
    found = re.findall(r"^settling_ns\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise ModelBenchError(f"{log}: no settling_ns line")
    return float(found[-1])


def step(path):
    path = Path(path)
    high = range_high()
    time, difference, clock = read_step(path)
    transistor = step_figures(time, difference, clock, SETTLE_STEPS_NS)
    transistor_ns = max(settled for settled, _, _ in transistor)
    tau_ns = max(tau for _, tau, _ in transistor)
    delay_ns = max(delay for _, _, delay in transistor)

    deck_ns = deck_settling(path.parent)
    if abs(deck_ns - transistor_ns) > DECK_AGREEMENT_NS:
        raise ModelBenchError(f"settling from {path.name} is {transistor_ns:.4f} ns, "
                              f"the deck printed {deck_ns:.4f} ns")

    model_ns = max(model_step(path.parent, tau_ns, delay_ns, high))

    print(f"model_tau_ns = {tau_ns:.4f}")
    print(f"model_delay_ns = {delay_ns:.4f}")
    print(f"model_settling_ns = {model_ns:.4f}")
    print(f"transistor_settling_ns = {transistor_ns:.4f}")
    print(f"settling_gap_ns = {abs(model_ns - transistor_ns):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["agreement", "yield", "step"])
    parser.add_argument("waveform", nargs="?", help="the settle bench's settle_step.txt, for step")
    args = parser.parse_args()
    if (args.bench == "step") != (args.waveform is not None):
        parser.error("step takes the settle bench's waveform, and only step takes a file")
    try:
        if args.bench == "step":
            step(args.waveform)
        else:
            folder = Path(environment("SIGNOFF_DIR"))
            (agreement if args.bench == "agreement" else model_yield)(folder)
    except (ModelBenchError, linearity.LinearityError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
