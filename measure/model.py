"""Real-number model fitted from block runs at the corner, then checked against the transistors.

The blocks run in two decks (core and trim mirror; comparator, DAC bits and the resistor unit), the
fitted model searches at 27 C in Icarus, and the transistors hold the model's code from 0 to 70 C.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.spice_runs import NUMBER, MeasureError, deck, expand, signoff_environment, simulate

FIT_TEMPERATURES = (0.0, 27.0, 70.0)
CHECK_TEMPERATURES = tuple(float(t) for t in range(0, 71, 10))
BITS = range(6)
BOLTZMANN_Q = 8.617333e-5
T_REF = 300.15
TURN_RATIO = 2.0
DIODE_UNITS = 140.0
DAC_MASTER_UA = 1.0
TESTER_OHM = 100.0e6
TESTER_UA = 1.0
R1_UNITS = 2.0
R2_UNITS = 30.0


def numbers(line, count):
    words = line.split()
    if len(words) != count + 1 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
        raise MeasureError(f"unreadable line: {line!r}")
    return [float(word) for word in words[1:]]


def lines_of(text, key):
    return re.findall(rf"(?m)^{key}\b.*$", text)


def one_line(text, key, count):
    found = lines_of(text, key)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines '{key}', not one")
    return numbers(found[0], count)


def by_temperature(text, key, count, wanted):
    """{temperature: values} from the lines 'KEY T v1 .. vN', exactly at the wanted temperatures."""
    table = {}
    for line in lines_of(text, key):
        temperature, *values = numbers(line, count + 1)
        if temperature in table:
            raise MeasureError(f"'{key}' at {temperature:g} C is printed twice")
        table[temperature] = values
    if sorted(table) != sorted(wanted):
        raise MeasureError(f"'{key}' at {sorted(table)} C, not at {sorted(wanted)} C")
    return table


def parse_blocks(text):
    """Core lines (vbe, vr1, icore, master at code 0) over temperature, and icore, master, copy with no bit and each bit on."""
    core = by_temperature(text, "core", 4, FIT_TEMPERATURES)
    bits = {}
    for line in lines_of(text, "bits"):
        words = line.split()
        key = words[1] if len(words) > 1 else ""
        if key in bits:
            raise MeasureError(f"bits {key} printed twice")
        bits[key] = numbers(" ".join(["bits", *words[2:]]), 3)
    wanted = {"none", *(str(bit) for bit in BITS)}
    if set(bits) != wanted:
        raise MeasureError(f"bit lines for {sorted(bits)}, not {sorted(wanted)}")
    for values in [*core.values(), *bits.values()]:
        if not all(value > 0 for value in values):
            raise MeasureError(f"a block current or voltage is not positive: {values}, a failed operating point")
    return core, bits


def parse_comparator(text):
    """Trip (copy current, pin and node voltage) and the resistor unit over temperature."""
    trip = one_line(text, "cmp_trip", 3)
    if not all(value > 0 for value in trip):
        raise MeasureError(f"trip values not positive: {trip}")
    unit = {t: values[0] for t, values in by_temperature(text, "unit", 1, FIT_TEMPERATURES).items()}
    if not all(r > 0 for r in unit.values()):
        raise MeasureError("resistor unit not positive")
    return trip, unit


def parse_dacs(text):
    """DAC pin currents, each bit off and on, in the order of bits 0 to 5."""
    off = one_line(text, "dac_off", 6)
    on = one_line(text, "dac_on", 6)
    if not all(high > low for low, high in zip(off, on)):
        raise MeasureError(f"a dac bit does not raise its current: off {off}, on {on}")
    return off, on


def parse_held(text, key="held"):
    return {t: values[0] for t, values in by_temperature(text, key, 1, CHECK_TEMPERATURES).items()}


def parse_model(text):
    """Code, untrimmed and trimmed master current at 27 C, and the master over temperature from the model's run."""
    found = lines_of(text, "model_code")
    if len(found) != 1:
        raise MeasureError(f"the model printed {len(found)} codes, not one")
    code = numbers(found[0], 1)[0]
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"model code {code:g} is not a trim code")
    untrimmed = one_line(text, "model_untrimmed", 1)[0]
    trimmed = one_line(text, "model_trimmed", 1)[0]
    if not (untrimmed > 0 and trimmed > 0):
        raise MeasureError("the model's master current is not positive")
    return int(code), untrimmed, trimmed, parse_held(text, "model_point")


def trim_figures(parameters):
    """Reach of codes 0 and 63 against code 25, and the largest step between adjacent codes in %, from the unit weights."""
    def units(code):
        return parameters["MASTER_FIXED"] + sum(parameters[f"MASTER_BIT{bit}"] for bit in BITS if code >> bit & 1)
    steps = [(units(code + 1) / units(code) - 1) * 100 for code in range(63)]
    return {"range_low": units(0) / units(25), "range_high": units(63) / units(25), "step_max_pct": max(steps)}


def quadratic(temperatures, values):
    """Value at 27 C and its first and second temperature coefficients, through the three points."""
    delta = np.array(temperatures) - 27.0
    second, first, constant = np.polyfit(delta, np.array(values), 2)
    return constant, first / constant, second / constant


def thermal_voltage(celsius):
    return BOLTZMANN_Q * (celsius + 273.15)


def vbe_fit(temperatures, vbe):
    """VG, VBE at 27 C and eta - 1 of VBE = VG (1 - x) + VBE_REF x - (eta - 1) VT ln x, x = T / 300.15 K."""
    rows = []
    for celsius in temperatures:
        x = (celsius + 273.15) / T_REF
        rows.append([1 - x, x, -thermal_voltage(celsius) * math.log(x)])
    return np.linalg.solve(np.array(rows), np.array(vbe))


def fit(core, bits, off, on, trip, unit):
    temperatures = sorted(core)
    parameters = {}

    r_unit, r_tc1, r_tc2 = quadratic(temperatures, [unit[t] for t in temperatures])
    parameters.update(R_UNIT_OHM=r_unit, R_TC1=r_tc1, R_TC2=r_tc2, R1_UNITS=R1_UNITS, R2_UNITS=R2_UNITS)

    vg, vbe_ref, eta_less_one = vbe_fit(temperatures, [core[t][0] for t in temperatures])
    parameters.update(VG=vg, VBE_REF=vbe_ref, ETA_LESS_ONE=eta_less_one)

    # the ptat voltage's departure from VT ln 8 at 27 C, mirror and pnp ratio errors with the ota offset
    vos = core[27.0][1] - thermal_voltage(27.0) * math.log(8.0)
    parameters["VOS"] = vos

    def branch_ua(celsius):
        r = r_unit * (1 + r_tc1 * (celsius - 27) + r_tc2 * (celsius - 27) ** 2)
        return 1e6 * (core[celsius][0] / (R2_UNITS * r) + (thermal_voltage(celsius) * math.log(8.0) + vos) / (R1_UNITS * r))

    gain, gain_tc1, gain_tc2 = quadratic(temperatures, [core[t][2] / branch_ua(t) for t in temperatures])
    parameters.update(CORE_GAIN=gain, CORE_TC1=gain_tc1, CORE_TC2=gain_tc2)

    unit_ua = bits["none"][0] * TURN_RATIO / DIODE_UNITS
    parameters["MASTER_FIXED"] = bits["none"][1] / unit_ua
    parameters["COPY_FIXED"] = bits["none"][2] / unit_ua
    for bit in BITS:
        icore, master, copy = bits[str(bit)]
        unit_bit = icore * TURN_RATIO / DIODE_UNITS
        parameters[f"MASTER_BIT{bit}"] = master / unit_bit - parameters["MASTER_FIXED"]
        parameters[f"COPY_BIT{bit}"] = copy / unit_bit - parameters["COPY_FIXED"]

    ratio = [core[t][3] / core[t][2] for t in temperatures]
    _, ratio_tc1, ratio_tc2 = quadratic(temperatures, ratio)
    parameters.update(TURN_RATIO=TURN_RATIO, DIODE_UNITS=DIODE_UNITS, RATIO_TC1=ratio_tc1, RATIO_TC2=ratio_tc2)

    # the copy's current at the trip against what the tester's 100 MOhm leaves at the pin
    copy_at_trip, v_pin, _ = trip
    pin_current = TESTER_UA * 1e-6 - v_pin / TESTER_OHM
    parameters.update(CMP_OFFSET=copy_at_trip / pin_current - 1, V_PIN=v_pin, R_TESTER_OHM=TESTER_OHM)

    dac_unit = DAC_MASTER_UA * 1e-6 / 10
    for bit in BITS:
        parameters[f"DAC_BIT{bit}"] = (on[bit] - off[bit]) / dac_unit
    return parameters


def agreement(transistors, model):
    """Worst difference of the model's master current from the transistors', in % of the transistors'."""
    if sorted(transistors) != sorted(model):
        raise MeasureError(f"temperatures differ: transistors {sorted(transistors)}, model {sorted(model)}")
    if not all(current > 0 for current in transistors.values()):
        raise MeasureError("a transistor master current is not positive")
    return max(abs(model[t] / transistors[t] - 1) * 100 for t in transistors)


def parameter_lines(parameters):
    return ",\n".join(f"        .{name}({value:.12g})" for name, value in parameters.items()) + "\n"


def run_model(folder, root, parameters):
    (folder / "model_parameters.svh").write_text(parameter_lines(parameters))
    sources = [root / "rtl/trim_logic.sv", root / "model/revtrim_model.sv", root / "benches/model_tb.sv"]
    commands = [["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", "model.vvp", *map(str, sources)], ["vvp", "-n", "model.vvp"]]
    log = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"{command[0]}: {error}")
        log += done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?mi)^.*\b(error|fatal)\b", done.stdout + done.stderr):
            (folder / "model.log").write_text(log)
            raise MeasureError(f"{command[0]} failed (exit {done.returncode}); see {folder}/model.log")
    (folder / "model.log").write_text(log)
    return log


def main():
    try:
        folder, root, header, netlist, kit_cells = signoff_environment()
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        comparator_log = simulate(folder, "comparator", deck("model fit comparator", header, netlist, kit_cells,
                                                             expand(root / "benches/model_comparator.sp", root)))
        trip, unit = parse_comparator(comparator_log)
        dacs_log = simulate(folder, "dacs", deck("model fit dacs", header, netlist, kit_cells, expand(root / "benches/model_dacs.sp", root)))
        off, on = parse_dacs(dacs_log)
        node = f".param vnode = {trip[2]:.6g}"
        blocks_log = simulate(folder, "blocks", deck("model fit blocks", header, netlist, kit_cells,
                                                     expand(root / "benches/model_fit.sp", root), node))
        core, bits = parse_blocks(blocks_log)
        parameters = fit(core, bits, off, on, trip, unit)
        code, untrimmed, trimmed, model = parse_model(run_model(folder, root, parameters))
        held_code = " ".join(f"trim{bit} = {code >> bit & 1}" for bit in BITS)
        held_log = simulate(folder, "held", deck("model check held code", header, netlist, kit_cells,
                                                 expand(root / "benches/model_held.sp", root), f".param {held_code}"))
        transistors = parse_held(held_log)
        error = agreement(transistors, model)
    except (MeasureError, OSError, ValueError, np.linalg.LinAlgError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"parameter {name} {value:.9g}")
    for temperature in CHECK_TEMPERATURES:
        print(f"point {temperature:g} {transistors[temperature]:.6f} {model[temperature]:.6f}")
    print(f"code = {code}")
    print(f"model_error_pct = {error:.6g}")
    print(f"model_untrimmed_ua = {untrimmed:.6g}")
    print(f"model_trim_error_pct = {(trimmed / TESTER_UA - 1) * 100:.6g}")
    print(f"model_held_drift_pct = {max(abs(current / TESTER_UA - 1) for current in model.values()) * 100:.6g}")
    for name, value in trim_figures(parameters).items():
        print(f"model_{name} = {value:.6g}")
    for log in (comparator_log, dacs_log, blocks_log, held_log):
        print("".join(re.findall(r"(?m)^Total analysis time.*\n", log)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
