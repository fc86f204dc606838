#!/usr/bin/env python3
"""Threshold steps, code-8 trip and its spread, from the Verilog-A model fitted at the corner.

Run by signoff as a command bench. The model is fitted to runs of the core, comparator and trim DAC
at the corner, then swept in temperature for every code and for a fixed-seed mismatch record.
"""
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, check_states, crossings, interpolate  # noqa: E402
from state import covered_sweep, deck, points, read_state, read_table, report, signoff_env, simulate  # noqa: E402

CODES = 16
TRIP_CODE = 8
LOW_C = 0.0
HIGH_C = 110.0
STEP_C = 1.0
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5
NOMINAL_C = 27.0
LEAK_DOUBLING_K = 10.0

# unit counts of analog/ladder.sp, written by sizing/ladder.py
R0_UNITS = 8
R1_UNITS = 72
R3_UNITS = 63.375
LADDER_UNITS = 71.625
Q1_UNITS = 8
Q2_UNITS = 64

MODEL_OSDI = "build/model/scitrip.osdi"
MODEL_LOW_C = -20.0
MODEL_HIGH_C = 130.0
MODEL_STEP_C = 0.25
SAMPLES = 400
SEED = 1

# mismatch, one sigma
# every npn13G2 instance's area, the kit's hbt mismatch model (qarea, agauss 1 +/- 0.1)
AREA_SIGMA = 0.10
# the rest from one fixed-seed run of 200 of each device at tt, 27 C (benches/model/units.py):
# rppd 0.5/40 um unit, 4/16 um pmos at 0.35 uA, 1/16 um nmos at 0.34 uA, and the ota's pair (4/64 um
# nmos, 0.24 mV of vgs at 0.18 uA, gm/id 13/V) with its loads (4/32 um pmos, 0.23% of current),
# both sides referred to the input
RESISTOR_SIGMA = 0.0047
PMOS_UNIT_SIGMA = 0.0030
NMOS_FOLD_SIGMA = 0.0118
OTA_OFFSET_SIGMA_V = 0.42e-3
# the comparator after calibration: the search stops on the highest trim code whose trip lies above
# the input, so the residual is spread over one trim step (0.385 mV to 0.393 mV in the trim_step row)
TRIM_STEP_V = 0.39e-3

SWEEP_COLUMNS = ("above_mv", "v(vref)", "ptat_ua", "dvbe_mv", "vbe_mv", "top_mv", "supply_ua", "v(vdd)")
CODE_COLUMNS = ("v(word)", "code", "ratio", "v(vref)", "ptat_ua", "v(vdd)")
# the codes in the order that benches/model/codes.inc steps the pins, one bit at a time, each read at
# the end of its hold
GRAY_PATH = (8, 9, 11, 10, 14, 15, 13, 12, 4, 5, 7, 6, 2, 3, 1, 0)
CODE_PERIOD_US = 2.5
CODE_READ_US = 1.9
CODE_STEP_US = 0.1


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (numpy.asarray(temp_c, dtype=float) + KELVIN)


def least_squares(basis, values, name):
    """Coefficients of the columns of basis that fit values, refusing a fit that can't be made."""
    basis = numpy.column_stack(basis)
    values = numpy.asarray(values, dtype=float)
    if len(values) < basis.shape[1] + 2:
        raise BenchError(f"{name}: {len(values)} points are too few to fit {basis.shape[1]} parameters")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isfinite(basis)):
        raise BenchError(f"{name}: a reading is not finite")
    coefficients, _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise BenchError(f"{name}: the readings do not determine the fit")
    return coefficients, float(numpy.max(numpy.abs(basis @ coefficients - values)))


# fits, each from the transistor sweep at code 8 and from the parts of the model fitted before it

def leakage(temps_c, tnom_c=NOMINAL_C):
    """Junction leakage against its value at tnom_c, doubling every LEAK_DOUBLING_K."""
    return 2.0 ** ((numpy.asarray(temps_c, dtype=float) - tnom_c) / LEAK_DOUBLING_K)


def model_dvbe(parameters, temps_c):
    p = parameters
    return (thermal_voltage(temps_c) * numpy.log(8.0 * p["area_error"]) + p["offset"]
            + p["pair_leak"] * leakage(temps_c, p["tnom"]))


def model_vbe(parameters, temps_c):
    p = parameters
    ratio = (numpy.asarray(temps_c, dtype=float) + KELVIN) / (p["tnom"] + KELVIN)
    return p["vgap"] * (1.0 - ratio) + p["vbe_nom"] * ratio - p["xti"] * thermal_voltage(temps_c) * numpy.log(ratio)


def fit_pair(temps_c, dvbe_v, tnom_c=NOMINAL_C):
    """delta-Vbe across R0 = Ut ln(8 x area_error) + offset + pair_leak x leakage."""
    (slope, offset, leak), worst = least_squares(
        [thermal_voltage(temps_c), numpy.ones(len(temps_c)), leakage(temps_c, tnom_c)], dvbe_v, "delta-vbe")
    return {"area_error": math.exp(slope) / (Q2_UNITS / Q1_UNITS), "offset": offset, "pair_leak": leak}, worst


def fit_vbe(temps_c, vbe_v, tnom_c=NOMINAL_C):
    """Vbe = vgap (1 - T/Tnom) + vbe_nom T/Tnom - xti Ut ln(T/Tnom)."""
    ratio = (numpy.asarray(temps_c, dtype=float) + KELVIN) / (tnom_c + KELVIN)
    (vgap, vbe_nom, xti), worst = least_squares(
        [1.0 - ratio, ratio, -thermal_voltage(temps_c) * numpy.log(ratio)], vbe_v, "q1 vbe")
    return {"vgap": vgap, "vbe_nom": vbe_nom, "xti": xti}, worst


def fit_reference(parameters, temps_c, vref_v):
    """vref = ref_gain R3/(2 R0) (delta-Vbe + flat_gain Vbe R0/R1) + ref_curve dT^2, half of node A's flat copy into R3."""
    rise = numpy.asarray(temps_c, dtype=float) - parameters["tnom"]
    (ptat, ctat, curve), worst = least_squares(
        [model_dvbe(parameters, temps_c), model_vbe(parameters, temps_c), rise ** 2], vref_v, "vref")
    if ptat <= 0 or ctat <= 0:
        raise BenchError(f"vref fits {ptat:.4g} of delta-vbe and {ctat:.4g} of vbe, both must be positive")
    return {"ref_gain": ptat / (R3_UNITS / (2 * R0_UNITS)), "flat_gain": ctat * R1_UNITS / (ptat * R0_UNITS),
            "ref_curve": curve}, worst


def fit_ladder(parameters, temps_c, top_v):
    """Ladder top = (ladder_gain (1 + ladder_drift dT + ladder_curve dT^2) + ladder_leak x leakage) R_L/R0 delta-Vbe."""
    rise = numpy.asarray(temps_c, dtype=float) - parameters["tnom"]
    dvbe = model_dvbe(parameters, temps_c) * LADDER_UNITS / R0_UNITS
    (level, slope, curve, leak), worst = least_squares(
        [dvbe, dvbe * rise, dvbe * rise ** 2, dvbe * leakage(temps_c, parameters["tnom"])], top_v, "ladder")
    if level <= 0:
        raise BenchError(f"the ladder's gain fits {level:.4g}")
    return {"ladder_gain": level, "ladder_drift": slope / level, "ladder_curve": curve / level, "ladder_leak": leak}, worst


def fit_resistor(temps_c, dvbe_v, ptat_a, tnom_c=NOMINAL_C):
    """R0 = r0 (1 + tc1 dT + tc2 dT^2), read as delta-Vbe over the PTAT copy."""
    rise = numpy.asarray(temps_c, dtype=float) - tnom_c
    resistance = numpy.asarray(dvbe_v, dtype=float) / numpy.asarray(ptat_a, dtype=float)
    (r0, first, second), worst = least_squares([numpy.ones(len(rise)), rise, rise ** 2], resistance, "r0")
    if r0 <= 0:
        raise BenchError(f"r0 fits {r0:.4g} ohm")
    return {"r0": r0, "tc1": first / r0, "tc2": second / r0}, worst / r0


def branch_currents(parameters, temps_c):
    """PTAT and flat currents of the matched model, as the Verilog-A computes them."""
    p = parameters
    rise = numpy.asarray(temps_c, dtype=float) - p["tnom"]
    drift = 1.0 + p["tc1"] * rise + p["tc2"] * rise ** 2
    iptat = model_dvbe(p, temps_c) / (p["r0"] * drift)
    r1 = p["r0"] * R1_UNITS / R0_UNITS / p["flat_gain"]
    return iptat, iptat + model_vbe(p, temps_c) / (r1 * drift)


def fit_supply(parameters, temps_c, supply_a):
    """Supply current = supply_ptat I_P + supply_flat I_F, in units of the branch currents."""
    iptat, iflat = branch_currents(parameters, temps_c)
    (ptat, flat), worst = least_squares([iptat, iflat], supply_a, "supply")
    return {"supply_ptat": ptat, "supply_flat": flat}, worst


def fit(sweep, ratios):
    """Model parameters from the code-8 temperature sweep and the tap ratios, and the worst misfit of each part.

    Each part is fitted to what the model before it gives, not to the transistors' own readings of its
    inputs, so misfits do not add up along the chain.
    """
    temps = numpy.asarray(sweep["sweep"], dtype=float)
    readings = {name: numpy.asarray(sweep[name], dtype=float) for name in sweep}
    if len(ratios) != CODES:
        raise BenchError(f"{len(ratios)} tap ratios read, {CODES} expected")
    parameters = {"tnom": NOMINAL_C, "leak_doubling": LEAK_DOUBLING_K}
    misfit = {}
    found, worst = fit_pair(temps, readings["dvbe_mv"] * 1e-3)
    parameters.update(found)
    misfit["dvbe_mv"] = worst * 1e3
    found, worst = fit_vbe(temps, readings["vbe_mv"] * 1e-3)
    parameters.update(found)
    misfit["vbe_mv"] = worst * 1e3
    found, worst = fit_ladder(parameters, temps, readings["top_mv"] * 1e-3)
    parameters.update(found)
    misfit["top_mv"] = worst * 1e3
    found, worst = fit_reference(parameters, temps, readings["v(vref)"])
    parameters.update(found)
    misfit["vref_mv"] = worst * 1e3
    found, worst = fit_resistor(temps, readings["dvbe_mv"] * 1e-3, readings["ptat_ua"] * 1e-6)
    parameters.update(found)
    misfit["r0_pct"] = worst * 100
    found, worst = fit_supply(parameters, temps, readings["supply_ua"] * 1e-6)
    parameters.update(found)
    misfit["supply_ua"] = worst * 1e6
    for code, ratio in enumerate(ratios):
        if not 0.5 < ratio <= 1.001:
            raise BenchError(f"tap ratio of code {code} reads {ratio:.5f}")
        parameters[f"ratio{code}"] = ratio
    return parameters, misfit


# mismatch record

def pair_ratio(rng, units):
    """Relative error of a sum of units against its mean, each drawn with AREA_SIGMA."""
    return rng.normal(1.0, AREA_SIGMA, units).sum() / units


def ladder_segments(ratios):
    """Units of the ladder between adjacent taps and below the last, from the nominal tap ratios."""
    heights = [ratio * LADDER_UNITS for ratio in ratios] + [0.0]
    return [upper - lower for upper, lower in zip(heights, heights[1:])]


def drawn_ratios(rng, ratios):
    """Tap ratios with every segment's units drawn; a segment of n units has 1/sqrt(n) of a unit's sigma."""
    segments = ladder_segments(ratios)
    drawn = [units * (1.0 + rng.normal(0.0, RESISTOR_SIGMA / math.sqrt(max(units, 0.125)))) for units in segments]
    total = sum(drawn)
    return [sum(drawn[code:]) / total * ratios[0] for code in range(len(ratios))]


def draw(rng, parameters):
    """One die: the fitted parameters with every device's mismatch drawn."""
    q1 = pair_ratio(rng, Q1_UNITS)
    q2 = pair_ratio(rng, Q2_UNITS)
    pmos = lambda: rng.normal(0.0, PMOS_UNIT_SIGMA)  # noqa: E731
    nmos = lambda: rng.normal(0.0, NMOS_FOLD_SIGMA)  # noqa: E731
    resistors = lambda units: rng.normal(0.0, RESISTOR_SIGMA / math.sqrt(units))  # noqa: E731

    # node a's and b's flat copies, two units each, and the vref copy, one unit
    a1, a2, b1, b2, reference = (pmos() for _ in range(5))
    # each fold: a pmos copy of its collector diode, and an nmos mirror back into the node
    collector1, copy1, collector2, copy2 = (pmos() for _ in range(4))
    fold_a = copy1 - collector1 + nmos() - nmos()
    fold_b = copy2 - collector2 + nmos() - nmos()
    ladder_copy = pmos()

    die = dict(parameters)
    die.update({
        "area_error": parameters["area_error"] * q2 / q1,
        "q1_area_error": q1,
        "offset": parameters["offset"] + rng.normal(0.0, OTA_OFFSET_SIGMA_V),
        "mirror_a": (a1 + a2) / 2,
        "mirror_b": (b1 + b2) / 2,
        "fold_a": fold_a,
        "fold_b": fold_b,
        "r1_a": resistors(R1_UNITS),
        "r1_b": resistors(R1_UNITS),
        "ref_error": reference - (a1 + a2) / 2 + resistors(R3_UNITS) - resistors(R0_UNITS),
        "ladder_error": ladder_copy - collector1 + resistors(LADDER_UNITS) - resistors(R0_UNITS),
        "residual": rng.uniform(0.0, TRIM_STEP_V),
    })
    for code, ratio in enumerate(drawn_ratios(rng, [parameters[f"ratio{code}"] for code in range(CODES)])):
        die[f"ratio{code}"] = ratio
    return die


# model runs

def model_card(name, parameters):
    values = [f"{key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join([f".model {name} scitrip"] + ["+ " + " ".join(values[start:start + 6])
                                                    for start in range(0, len(values), 6)])


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4))


def model_deck(osdi, nominal, dies, low_c=MODEL_LOW_C, high_c=MODEL_HIGH_C, step_c=MODEL_STEP_C):
    """Every code on the nominal model and the code-8 trip of every drawn die, in one temperature sweep."""
    lines = ["scitrip model, 16 codes and the mismatch record", "vdd vdd 0 {supply}", "vnominal supply8 0 {supply}"]
    lines.append(model_card("nominal", nominal))
    names = []
    for code in range(CODES):
        supply = "supply8" if code == TRIP_CODE else "vdd"
        lines.append(f"ncode{code} {supply} 0 {code_nodes(code)} tap_c{code} vref_c{code} drive_c{code} flag_c{code} nominal")
        names.append(f"drive_c{code}")
    for index, die in enumerate(dies):
        lines.append(model_card(f"die{index}", die))
        lines.append(f"ndie{index} vdd 0 {code_nodes(TRIP_CODE)} tap_d{index} vref_d{index} drive_d{index} flag_d{index} die{index}")
        names.append(f"drive_d{index}")
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"dc temp {low_c:g} {high_c + step_c / 2:g} {step_c:g}",
        "let supply_ua = -i(vnominal) * 1e6",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata model.txt supply_ua " + " ".join(f"v({name})" for name in names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), names


def rising_zero(temps_c, drive_v, name):
    """The one temperature where a comparator overdrive rises through zero."""
    found = crossings(temps_c, drive_v, 0.0)
    if len(found) != 1 or not found[0][1]:
        raise BenchError(f"{name} crosses zero {len(found)} times from {min(temps_c):g} C to {max(temps_c):g} C, one rising crossing expected")
    return found[0][0]


def steps(trips):
    """Threshold steps between adjacent codes, from the code-0 trip upwards."""
    if len(trips) != CODES:
        raise BenchError(f"{len(trips)} trips, {CODES} expected")
    return [upper - lower for lower, upper in zip(trips, trips[1:])]


def three_sigma(values):
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise BenchError("a spread needs at least two samples")
    return 3.0 * float(numpy.std(values, ddof=1))


def equation_trip(ratio, temps_c, top_v, vref_v, residual=0.0):
    """The trip where the tap ratio times the ladder top (R_L/R0 times delta-Vbe) equals vref plus the residual."""
    return rising_zero(temps_c, [ratio * top - vref - residual for top, vref in zip(top_v, vref_v)],
                       f"the ladder-ratio equation at ratio {ratio:.5f}")


# transistor runs

def sweeps(start_c, low_c=LOW_C, high_c=HIGH_C, step_c=STEP_C):
    """(name, stop, signed step) of each sweep from start_c that together cover low_c to high_c."""
    runs = []
    if start_c < high_c:
        runs.append(("sweep_up", start_c + math.ceil((high_c - start_c) / step_c - 1e-9) * step_c, step_c))
    if start_c > low_c:
        runs.append(("sweep_down", start_c - math.ceil((start_c - low_c) / step_c - 1e-9) * step_c, -step_c))
    return runs


def merged(tables):
    """Tables of sweeps in either direction as one table in rising temperature, each temperature once."""
    rows = {}
    for table in tables:
        for index, value in enumerate(table["sweep"]):
            rows.setdefault(round(value, 6), {column: table[column][index] for column in table})
    ordered = [rows[key] for key in sorted(rows)]
    return {column: [row[column] for row in ordered] for column in tables[0]}


def tap_ratios(steps, period_us=CODE_PERIOD_US, read_us=CODE_READ_US):
    """Tap over ladder top of every code, read at the end of each hold of the steps along GRAY_PATH."""
    times = numpy.asarray(steps["sweep"], dtype=float) * 1e6
    ratios = {}
    for index, code in enumerate(GRAY_PATH):
        at = index * period_us + read_us
        row = int(numpy.argmin(numpy.abs(times - at)))
        if abs(times[row] - at) > 1e-3:
            raise BenchError(f"the code steps hold no point at {at:g} us")
        if round(steps["v(word)"][row], 6) != index or steps["code"][row] != code:
            raise BenchError(f"at {at:g} us the pins read code {steps['code'][row]:g}, {code} expected")
        ratios[code] = steps["ratio"][row]
    return [ratios[code] for code in range(CODES)]


def transistor_runs(env):
    folder, header, netlist, root, supply = env.folder, env.header, env.netlist, env.root, env.vdd
    started = f".param supply={supply:g}"
    simulate(folder, "startup", deck(header, netlist, root / "benches/model/startup.inc", root, started,
                                      "scitrip model fit, core start-up"), newton_only=False)
    state = read_state(folder)

    (folder / "codes.txt").unlink(missing_ok=True)
    simulate(folder, "codes", deck(header, netlist, root / "benches/model/codes.inc", root,
                                   started + "\n" + state, "scitrip model fit, tap of every code"))
    count = points(0, CODE_PERIOD_US * (len(GRAY_PATH) - 1) + CODE_READ_US + CODE_STEP_US, CODE_STEP_US)
    steps = read_table(folder / "codes.txt", CODE_COLUMNS, count)
    check_states(steps, "v(vref)", supply=supply, ptat="ptat_ua", unit="s")
    codes = tap_ratios(steps)

    def write(first_c, last_c, step):
        params = "\n".join([started, f".csparam sweep_start={first_c:g}", f".csparam sweep_stop={last_c:g}",
                            f".csparam sweep_step={step:g}", state])
        return deck(header, netlist, root / "benches/model/sweep.inc", root, params, "scitrip model fit, temperature sweep")

    tables = [covered_sweep(folder, name, write, SWEEP_COLUMNS, env.temp, stop_c, step_c,
                            lambda part: check_states(part, "v(vref)", supply=supply, ptat="ptat_ua"))
              for name, stop_c, step_c in sweeps(env.temp)]
    return codes, merged(tables)


def model_runs(env, parameters, samples=SAMPLES, seed=SEED):
    osdi = env.root / MODEL_OSDI
    if not osdi.is_file():
        raise BenchError(f"{MODEL_OSDI} is missing: run make model")
    rng = numpy.random.default_rng(seed)
    dies = [draw(rng, parameters) for _ in range(samples)]
    text, names = model_deck(osdi, parameters, dies)
    (env.folder / "model.txt").unlink(missing_ok=True)
    simulate(env.folder, "model", text.replace("{supply}", f"{env.vdd:g}"))
    count = round((MODEL_HIGH_C - MODEL_LOW_C) / MODEL_STEP_C) + 1
    table = read_table(env.folder / "model.txt", ["supply_ua"] + [f"v({name})" for name in names], count)
    return table, names, dies


def figures(env, ratios, sweep):
    """Every figure of the bench from the transistor runs' tap ratios and code-8 sweep."""
    parameters, misfit = fit(sweep, ratios)

    table, names, dies = model_runs(env, parameters)
    temps = table["sweep"]
    trips = [rising_zero(temps, table[f"v(drive_c{code})"], f"code {code}") for code in range(CODES)]
    spread = [rising_zero(temps, table[f"v(drive_d{index})"], f"die {index}") for index in range(len(dies))]
    between = steps(trips)

    transistor = rising_zero(sweep["sweep"], sweep["above_mv"], "the transistors' code-8 tap")
    tops = [value * 1e-3 for value in sweep["top_mv"]]
    equation = [equation_trip(parameters[f"ratio{code}"], sweep["sweep"], tops, sweep["v(vref)"]) for code in range(CODES)]

    found = {
        "step_min_c": min(between),
        "step_max_c": max(between),
        "step_min_code": between.index(min(between)) + 1,
        "step_max_code": between.index(max(between)) + 1,
        "trip0_c": trips[0],
        "trip8_c": trips[TRIP_CODE],
        "trip15_c": trips[-1],
        "trip8_transistors_c": transistor,
        "trip8_error_c": abs(trips[TRIP_CODE] - transistor),
        "equation_error_c": max(abs(a - b) for a, b in zip(trips, equation)),
        "trip8_3sigma_c": three_sigma(spread),
        "trip8_mean_c": float(numpy.mean(spread)),
        "trip8_samples": len(spread),
        "supply_uw": interpolate(temps, table["supply_ua"], env.temp) * env.vdd,
    }
    found.update({f"misfit_{name}": value for name, value in misfit.items()})
    found.update({f"fit_{name}": value for name, value in parameters.items() if not name.startswith("ratio")})
    return found


def measure():
    env = signoff_env(corner=True)
    return figures(env, *transistor_runs(env))


if __name__ == "__main__":
    sys.exit(report("model", measure))
