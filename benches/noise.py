#!/usr/bin/env python3
"""Input-referred noise at the code-8 trip, an estimate from .noise on the whole circuit but the engine.

Run by signoff as a command bench. The circuit starts with uic at the corner's temperature, with
code 8, trim code 32 and done low held on the pins, and a Newton-only temperature sweep from that
state finds the trip. A second start-up just before the trip leads a fine sweep across it and a
sweep to the bias point, 50 uV under the trip at the input, whose final state the noise run solves
again. ngspice's devices are silent in a transient, so the figure is an estimate.
"""
import math
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import BenchError, check_states, figures, interpolate, required, rising_trip  # noqa: E402
from state import covered_sweep, deck, read_state, report, run_sweep, signoff_env, simulate  # noqa: E402

LOW_C = 30.0
HIGH_C = 90.0
STEP_C = 0.25
# the fine sweep starts at least this far before the trip, on the coarse grid, and spans twice as much
APPROACH_C = 0.5
FINE_STEP_C = 0.002
COLUMNS = ("v(comp)", "v(vref)", "above_mv", "v(xcore.t0)", "v(vdd)", "v(o1p)", "v(o1m)")
SWEPT_FILE = "swept.ic"
APPROACH_FILE = "approach.ic"
BIAS_FILE = "bias.ic"
# the noise run sits this far below the trip at the input, where the first stage is linear (a gain of
# 150 moves o1p by 8 mV) and the output stage still rests at its rail, because plain Newton does not
# solve a fresh operating point inside the output stage's transition (slow, comp at 0.35 V)
BIAS_BELOW_MV = 0.05
INPUT_TOLERANCE_MV = 0.002
CONTRIBUTIONS_FILE = "contributions.txt"
CONTRIBUTION = re.compile(r"^onoise_total_?(.*?)\s*=\s*(\S+)$")
# the device inside the kit's rppd subcircuit
RPPD_DEVICE = "nr1"
SUM_TOLERANCE = 0.01
# the operating point must be the bias sweep's last point
STATE_TOLERANCE_V = 1e-3
PRINTED = ("vref_v", "above_mv", "comp_v", "o1p_v", "o1m_v", "first_stage_gain", "input_density_1khz_nv",
           "output_noise_uv_rms")


def sweep_range(corner_c):
    """From the corner's temperature towards the code-8 window, 30 C to 90 C."""
    return (corner_c, LOW_C) if corner_c > 60.0 else (corner_c, HIGH_C)


def on_grid(start_c, step_c, target_c):
    """The last point of the grid from start_c in signed steps step_c that comes before target_c."""
    count = math.floor((target_c - start_c) / step_c + 1e-9)
    if count < 1:
        raise BenchError(f"{target_c:g} C lies less than one step of {step_c:g} C from {start_c:g} C")
    return start_c + count * step_c


def nearest_to(table, column, level):
    """Index of the point whose reading in column lies nearest level."""
    readings = table[column]
    if not readings:
        raise BenchError("the sweep holds no points")
    return min(range(len(readings)), key=lambda index: abs(readings[index] - level))


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError(f"{len(xs)} sweep values against {len(ys)} readings")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("every sweep value is the same")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def referred(output_uv, gain, slope_mv_per_c):
    """Output noise referred to the input by the low-frequency gain, in uV rms and in mC rms."""
    if not output_uv > 0:
        raise BenchError(f"the output noise is {output_uv:g} uV rms")
    if not gain > 1:
        raise BenchError(f"the first stage's gain is {gain:g} at the operating point")
    if not slope_mv_per_c > 0:
        raise BenchError(f"tap minus vref moves {slope_mv_per_c:g} mV per C, it must rise with temperature")
    input_uv = output_uv / gain
    return {"input_noise_uv_rms": input_uv, "input_noise_mc_rms": input_uv / slope_mv_per_c}


def contributions(text):
    """Each device's integrated output noise from the noise run's print of noise2, in V rms.

    A device's own line is the one whose name is not its own name with a suffix (_idid, _thermal,
    "_body thermal noise"), which are the parts of a device. A name printed twice keeps its first value.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = CONTRIBUTION.match(line.strip())
        if not line.strip().startswith("onoise_total"):
            continue
        if not match:
            raise BenchError(f"contributions line {number} is not a noise figure: {line.strip()!r}")
        name, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"contributions line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(volts) or volts < 0:
            raise BenchError(f"contributions line {number} is not a noise figure: {line.strip()!r}")
        found.setdefault(name, volts)
    total = found.pop("", None)
    if total is None:
        raise BenchError("the contributions hold no onoise_total")
    devices = {name: volts for name, volts in found.items()
               if not any(name[:index] in found for index, letter in enumerate(name) if letter == "_")}
    if not devices:
        raise BenchError("the contributions hold no device")
    return total, devices


def shares(total, devices, gain):
    """Input-referred noise of the core, the comparator with its dac, and the core's rppd units, in uV rms.

    The devices' shares must add up to the total in power, or a device was not read.
    """
    summed = math.sqrt(sum(volts ** 2 for volts in devices.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BenchError(f"the devices' noise adds to {summed * 1e6:.4g} uV rms against a total of "
                         f"{total * 1e6:.4g} uV rms")
    groups = {"core": [], "comparator": [], "rppd": []}
    for name, volts in devices.items():
        path = name.split(".")
        if "xcore" in path:
            groups["core"].append(volts)
            if path[-1] == RPPD_DEVICE:
                groups["rppd"].append(volts)
        elif "xcmp" in path or "xdac" in path:
            groups["comparator"].append(volts)
    if not groups["rppd"] or not max(groups["rppd"]) > 0:
        raise BenchError("the core's rppd units make no noise in the noise run")
    found = {f"{group}_noise_uv_rms": math.sqrt(sum(volts ** 2 for volts in values)) / gain * 1e6
             for group, values in groups.items()}
    found["largest_device"] = max(devices, key=devices.get)
    return found


def bias_point(table, trip_c, below_mv=BIAS_BELOW_MV):
    """Index of the sweep point whose input (tap minus vref) lies nearest below_mv under its value at the trip."""
    target = interpolate(table["sweep"], table["above_mv"], trip_c) - below_mv
    index = nearest_to(table, "above_mv", target)
    if index == 0:
        raise BenchError("the sweep's first point is the nearest to the noise run's bias")
    if abs(table["above_mv"][index] - target) > below_mv / 2:
        raise BenchError(f"no sweep point lies within {below_mv / 2 * 1e3:g} uV of the noise run's bias")
    return index


def check_bias(found, supply, above_mv, vref_v):
    """The noise run must solve the bias sweep's last point, with the comparator's output resting low."""
    if not required(found, "comp_v") < supply / 2:
        raise BenchError(f"comp sits at {found['comp_v']:.3f} V at the noise run's operating point, above mid-rail")
    moved = required(found, "vref_v") - vref_v
    if abs(moved) > STATE_TOLERANCE_V:
        raise BenchError(f"the noise run's vref lies {moved * 1e3:.2f} mV from the bias sweep's")
    moved = required(found, "above_mv") - above_mv
    if abs(moved) > INPUT_TOLERANCE_MV:
        raise BenchError(f"the noise run's input lies {moved * 1e3:.2f} uV from the bias sweep's")


def measure():
    env = signoff_env(corner=True)
    folder, header, netlist, root, supply = env.folder, env.header, env.netlist, env.root, env.vdd
    started = f".param supply={supply:g}"

    def start_up(name, temp_c):
        params = f"{started}\n.csparam startup_temp={temp_c:.9g}"
        simulate(folder, name, deck(header, netlist, root / "benches/noise_startup.inc", root, params,
                                    "scitrip noise start-up"), newton_only=False)

    start_up("startup", env.temp)

    def writer(state):
        def write(first_c, last_c, step_c):
            params = "\n".join([
                started,
                f".csparam sweep_start={first_c:.9g}",
                f".csparam sweep_stop={last_c:.9g}",
                f".csparam sweep_step={step_c:.9g}",
                state,
            ])
            return deck(header, netlist, root / "benches/noise_sweep.inc", root, params, "scitrip noise sweep")
        return write

    def check(part):
        check_states(part, "v(vref)", supply=supply, top="v(xcore.t0)")

    # trip on the coarse grid
    start_c, stop_c = sweep_range(env.temp)
    step_c = STEP_C if stop_c > start_c else -STEP_C
    started_state = read_state(folder)
    coarse = covered_sweep(folder, "sweep", writer(started_state), COLUMNS, start_c, stop_c, step_c, check)
    coarse_trip = rising_trip(coarse["sweep"], coarse["v(comp)"], supply / 2)

    # state just before the trip, from a second start-up there, because at fast plain Newton does not
    # converge from the state that a sweep down from 110 C reaches at 57.25 C
    approach_c = on_grid(start_c, step_c, coarse_trip - math.copysign(APPROACH_C, step_c))
    (folder / "state.ic").unlink()
    start_up("approach", approach_c)
    shutil.copyfile(folder / "state.ic", folder / APPROACH_FILE)
    approach_state = read_state(folder, APPROACH_FILE)

    # fine sweep across the trip
    fine_step = math.copysign(FINE_STEP_C, step_c)
    fine_stop = approach_c + 2 * math.copysign(APPROACH_C, step_c)
    fine, _ = run_sweep(folder, "fine", writer(approach_state)(approach_c, fine_stop + fine_step / 2, fine_step),
                        COLUMNS, approach_c, fine_stop, fine_step)
    check(fine)
    trip_c = rising_trip(fine["sweep"], fine["v(comp)"], supply / 2)
    index = bias_point(fine, trip_c)
    bias_c = fine["sweep"][index]
    slope_mv_per_c = slope(fine["sweep"], fine["above_mv"])

    # state at the bias point
    (folder / SWEPT_FILE).unlink(missing_ok=True)
    bias, stopped = run_sweep(folder, "bias", writer(approach_state)(approach_c, bias_c + fine_step / 2, fine_step),
                              COLUMNS, approach_c, bias_c, fine_step)
    if stopped:
        raise BenchError(f"the bias sweep stopped at {bias['sweep'][-1]:g} C")
    shutil.copyfile(folder / SWEPT_FILE, folder / BIAS_FILE)

    params = "\n".join([started, f".csparam noise_temp={bias_c:.9g}", read_state(folder, BIAS_FILE)])
    (folder / CONTRIBUTIONS_FILE).unlink(missing_ok=True)
    found = figures(simulate(folder, "noise", deck(header, netlist, root / "benches/noise_run.inc", root, params,
                                                   "scitrip noise at the code-8 trip")))
    values = {name: required(found, name) for name in PRINTED}
    check_bias(values, supply, bias["above_mv"][-1], bias["v(vref)"][-1])
    values["below_trip_uv"] = (interpolate(fine["sweep"], fine["above_mv"], trip_c) - values["above_mv"]) * 1e3
    values.update(referred(values["output_noise_uv_rms"], values["first_stage_gain"], slope_mv_per_c))
    path = folder / CONTRIBUTIONS_FILE
    if not path.is_file():
        raise BenchError(f"the noise run wrote no {CONTRIBUTIONS_FILE}")
    total, devices = contributions(path.read_text())
    if abs(total * 1e6 - values["output_noise_uv_rms"]) > SUM_TOLERANCE * values["output_noise_uv_rms"]:
        raise BenchError(f"the contributions' total {total * 1e6:.4g} uV rms is not the printed output noise")
    values.update(shares(total, devices, values["first_stage_gain"]))
    values.update({"uncalibrated_trip_c": trip_c, "noise_at_c": bias_c, "tap_slope_mv_per_c": slope_mv_per_c,
                   "vref_at_trip_v": interpolate(fine["sweep"], fine["v(vref)"], trip_c)})
    return values


if __name__ == "__main__":
    sys.exit(report("noise", measure))
