#!/usr/bin/env python3
"""Real-number model of odisyn against its transistors.

python3 benches/model.py agreement    INL of the model and of the transistors, same seed
python3 benches/model.py yield        INL yield of 200 model arrays

Run by signoff as command benches, in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_RANGE_HIGH set.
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
YIELD_SEEDS = 200
YIELD_LIMIT_LSB = 0.5
YIELD_STEP_NS = 2.0

def conductance_control():
    """Every cell on one side, that side's load first at 1 kOhm, then shorted.

    Each op is a new plot, so every value is written out before the next.
    """
    text = ""
    for side, code, meter, load in (("plus", 255, "vmp", "rlp"), ("minus", 0, "vmn", "rln")):
        text += f"""
alter vcode dc = {code}
op
let value = i({meter})
echo "{side} $&value" >> conductance.txt
alter {load} = 1m
op
let value = i({meter})
echo "{side}_shorted $&value" >> conductance.txt
alter {load} = 1k
"""
    return text


# a unit and its cascode beside the core, at the core's bias, with 0.38 V out
REPLICA = """
XREPLICA REPLICA_S VBP VDD VDD sg13_lv_pmos w={w}u l={l}u ng=1
XREPLICA_CASCODE REPLICA_D VBC REPLICA_S VDD sg13_lv_pmos w={cascode_w}u l=0.25u ng=1
VREPLICA REPLICA_D 0 0.38
"""

REPLICA_PRINT = """
alter vcode dc = 255
alter rlp = 1k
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


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    written = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", written,
                                           re.MULTILINE | re.IGNORECASE):
        raise ModelBenchError(f"ngspice failed on {name}, see {log}")


def side_currents(path):
    return [read_fields(path, tag, 1)[0] for tag in ("plus", "plus_shorted", "minus", "minus_shorted")]


def read_fields(path, tag, count):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise ModelBenchError(f"{path}: '{line}' does not hold {count} numbers")
            return [float(field) for field in fields[1:]]
    raise ModelBenchError(f"{path}: no '{tag}' line")


def unit_conductance(plus, plus_shorted, minus, minus_shorted):
    """Conductance of one unit from a side's current with 1 kOhm and with 0 V on it."""
    units = sum(CELLS)
    on_plus = (plus_shorted - plus) / (LOAD_OHM * plus)
    on_minus = (minus_shorted - minus) / (LOAD_OHM * minus)
    return (on_plus + on_minus) / 2 / units


def cell_sources(i_plus, conductances):
    """Each cell's current at 0 V out, from I+ at codes 1, 2, 4, 8 and 16 k.

    I+(code) = sum over cells on of (I0 - G V+), with V+ = R I+.
    """
    codes = BINARY_CODES + UNARY_CODES
    steering = np.array([cell_on(code) for code in codes])
    corrected = np.array([i_plus[code] * (1 + LOAD_OHM * (steering[row] @ conductances))
                          for row, code in enumerate(codes)])
    return np.linalg.solve(steering, corrected)


def write_parameters(path, sets):
    with open(path, "w") as out:
        for sources, conductances in sets:
            for source, conductance in zip(sources, conductances):
                out.write(f"{source:.9e} {conductance:.9e}\n")


def run_model(folder, parameters, sets, range_high, step_ns=None):
    binary = folder / "model_ramp.vvp"
    sources = [ROOT / "rtl" / "odisyn_logic.sv", ROOT / "rtl" / "odisyn_model.sv",
               ROOT / "benches" / "model_ramp.sv"]
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "model_ramp"]
    if step_ns is not None:
        command.append(f"-Pmodel_ramp.STEP_NS={step_ns}")
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    readings = folder / "model_readings.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters}",
                          f"+readings={readings}", f"+sets={sets}",
                          f"+range_high={range_high}"], capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise ModelBenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    table = np.loadtxt(readings, ndmin=2)
    if table.shape != (sets * linearity.CODES, 4):
        raise ModelBenchError(f"{readings}: {table.shape[0]} readings, expected {sets * linearity.CODES}")
    difference = table[:, 2] - table[:, 3]
    return difference.reshape(sets, linearity.CODES)


def range_high():
    value = environment("SIGNOFF_RANGE_HIGH")
    if float(value) not in (0.0, 1.0):
        raise ModelBenchError(f"SIGNOFF_RANGE_HIGH is {value}, not 0 or 1")
    return int(float(value))


def agreement(folder):
    high = range_high()
    ngspice(folder, "transistors.sp",
            deck("odisyn model bench, transistors", f"\n.include {ROOT}/benches/code_sweep.inc\n",
                 conductance_control()))
    table, transistor = linearity.measure(folder / "linearity.txt")
    unit = unit_conductance(*side_currents(folder / "conductance.txt"))
    conductances = unit * np.array(CELLS, dtype=float)
    sources = cell_sources(table.i_plus, conductances)

    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, [(sources, conductances)])
    model = linearity.endpoint_fit(run_model(folder, parameters, 1, high)[0])

    gap = np.abs(model.inl - transistor.inl)
    print(f"unit_conductance_ns = {unit * 1e9:.5f}")
    print(f"transistor_inl_lsb = {transistor.worst_inl()[0]:.4f}")
    print(f"model_inl_lsb = {model.worst_inl()[0]:.4f}")
    print(f"worst_code = {int(np.argmax(gap))}")
    print(f"inl_agreement_lsb = {gap.max():.4f}")


def analytic_yield(sigma, limit_lsb):
    """The INL-yield bound read backwards: P(|N(0, 1)| <= limit / (2^(N/2) sigma)), in unit steps."""
    bound = (limit_lsb / 2) / (math.sqrt(2 ** 8) * sigma)
    return math.erf(bound / math.sqrt(2))


def model_yield(folder):
    high = range_high()
    body = REPLICA.format(w=UNIT_W, l=UNIT_L, cascode_w=odisyn_core.CASCODE_W)
    ngspice(folder, "transistors.sp",
            deck("odisyn model yield bench, unit and output conductance", body,
                 conductance_control() + REPLICA_PRINT))
    unit = unit_conductance(*side_currents(folder / "conductance.txt"))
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
    curves = run_model(folder, parameters, YIELD_SEEDS, high, YIELD_STEP_NS)
    worst = np.array([linearity.endpoint_fit(curve).worst_inl()[0] for curve in curves])
    np.savetxt(folder / "model_yield.txt", worst, fmt="%.5f")

    print(f"unit_gm_id = {gm / ids:.3f}")
    print(f"unit_sigma_pct = {100 * sigma:.4f}")
    print(f"unit_conductance_ns = {unit * 1e9:.5f}")
    print(f"inl_p50_lsb = {np.percentile(worst, 50):.4f}")
    print(f"inl_p99_lsb = {np.percentile(worst, 99):.4f}")
    print(f"analytic_yield_pct = {100 * analytic_yield(sigma, YIELD_LIMIT_LSB):.2f}")
    print(f"inl_yield_pct = {100 * np.mean(worst <= YIELD_LIMIT_LSB):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["agreement", "yield"])
    args = parser.parse_args()
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        (agreement if args.bench == "agreement" else model_yield)(folder)
    except (ModelBenchError, linearity.LinearityError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
