"""Comparator and trim DAC on bias stand-ins, shared by the block benches.

A supply ramp from the unpowered state writes a start state for each trim code, with the tap
below every trip, and every later deck at that code takes it as nodesets and solves with plain
Newton only. Each sweep leaves the start state and runs upwards through the trip.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure import BenchError, crossings, figures, required  # noqa: E402
from state import STATE_FILE, deck, faults, points, read_state, read_table, simulate, stopped_only  # noqa: E402

BLOCK = pathlib.Path("benches/block")
# core's unit currents at tt: the ptat unit 0.343 uA at 27 C, the flat unit 0.366 uA at 27 C
# and 1.5% lower at 110 C, two units into the pbf stand-in
PTAT_A = 0.343e-6
FLAT_A = 0.733e-6
KELVIN_AT_27 = 300.15
# below the trip at every code
TAP_START_V = 0.47
COARSE_SPAN_V = 0.06
COARSE_STEPS_V = (0.2e-3, 0.25e-3, 0.3e-3, 0.15e-3)
FINE_BELOW_V = 1e-3
FINE_SPAN_V = 1.5e-3
# plain newton stops inside comp's transition with steps of 1 uV and less (at ss, 0 C, code 0 it
# cannot pass a region about 1 uV wide), and steps of 2.5 uV and more land past it; a sweep
# stopped there is run again with the next step, and so is a coarse one. With cascoded bias mirrors
# the region at tt, code 0 grew to about 2.5 uV, with gaps, and of the steps that divide the span
# from 2 uV to 7.5 uV only 3.125, 4.6875 and 6.25 uV got past it
FINE_STEPS_V = (2.5e-6, 3e-6, 3.75e-6, 5e-6, 6e-6, 3.125e-6, 6.25e-6)
# the start-up ramp at ss, 0 C, code 31 stalled at comp's first edge ('timestep too small') under a
# 20 ns step cap with the cascoded bias mirrors and no spare dac finger, where 10 ns and 40 ns got
# through; a stalled ramp is run again with the next cap
STARTUP_CAPS_S = (20e-9, 10e-9, 40e-9)
STALL_LINES = ("tran simulation(s) aborted", "error: incomplete or empty netlist")
# supply currents with comp low: the comparator's copy, diode and tail are 1.5 ptat units, the
# dac's copy, diode and stack 0.54 of a flat unit (a quarter, an eighth and 8/6 of an eighth).
# The ptat stand-in carries one unit and the flat one two
COMPARATOR_UNITS = 1.5
DAC_UNITS = 0.25 + 0.125 + 0.125 * 8 / 6
CURRENT_TOLERANCE = 0.25
# a bias copy sits within this of its stand-in
COPY_TOLERANCE_V = 0.05
O1M_RANGE_V = (0.15, 0.6)
COLUMNS = ("v(taps)", "v(comp)", "v(o1p)", "v(o1m)", "v(xcmp.pbc)", "v(pbp)", "v(xdac.pflat)", "v(pbf)",
           "i(vcmpmeter)", "i(vdacmeter)")


class Stopped(BenchError):
    """Plain newton stopped a dc sweep."""


def bias(temp_c):
    """The stand-ins' ptat and flat currents in A at a die temperature."""
    rise = temp_c - 27.0
    kelvin = (temp_c + 273.15) / KELVIN_AT_27
    if kelvin <= 0:
        raise BenchError(f"{temp_c} C is below absolute zero")
    return PTAT_A * kelvin, FLAT_A * (1 - 9.9e-5 * rise - 1e-6 * rise * rise)


def parameters(env, code, tap_start, done=0, **values):
    """The deck's .param lines; values go in as both .param and .csparam."""
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"trim code {code} is not a 6-bit code")
    ptat, flat = bias(env.temp)
    lines = [f".param code={int(code)} done={done} tap_start={tap_start:.9g}",
             f".param iptat={ptat:.6g} iflat={flat:.6g}"]
    for name, value in values.items():
        lines += [f".param {name}={value:.9g}", f".csparam {name}={value:.9g}"]
    return "\n".join(lines)


def state_name(code, done):
    return f"state_{code}_{done}.ic"


def stalled(lines):
    """True when every fault line of a log is a transient stopped by 'timestep too small'."""
    lowered = [line.lower() for line in lines]
    return any("timestep too small" in line for line in lowered) and all(
        "timestep too small" in line or line in STALL_LINES for line in lowered)


def start(env, code, done=0):
    """The start-up ramp at a trim code and done, with the tap below every trip.

    Every later deck at that code and done starts from the state it writes."""
    for attempt, cap in enumerate(STARTUP_CAPS_S):
        name = f"startup_{code}_{done}" + (f"_{attempt}" if attempt else "")
        text = deck(env.header, env.netlist, env.root / BLOCK / "comparator_startup.inc", env.root,
                    parameters(env, code, TAP_START_V, done, step_cap=cap), f"comparator start-up at code {code}")
        (env.folder / STATE_FILE).unlink(missing_ok=True)
        try:
            simulate(env.folder, name, text, newton_only=False)
        except BenchError as error:
            if not stalled(faults((env.folder / f"{name}.log").read_text(), newton_only=False)):
                raise
            print(f"note: {error}; run again with the next step cap", file=sys.stderr)
            continue
        (env.folder / STATE_FILE).replace(env.folder / state_name(code, done))
        return
    raise BenchError(f"the start-up ramp at code {code} stalled with every step cap")


def started(env, code, done):
    """The nodesets of the start state at a trim code and done, which is made once."""
    if not (env.folder / state_name(code, done)).is_file():
        start(env, code, done)
    return read_state(env.folder, state_name(code, done))


def check_start(row, supply_v, ptat_a, flat_a):
    """Refuses a first point that is not the intended state below the trip."""
    where = f"at the sweep's start (tap {row['v(taps)']:.4f} V)"
    if row["v(comp)"] > 0.1 * supply_v:
        raise BenchError(f"{where}: comp is at {row['v(comp)']:.3f} V, not low")
    if row["v(o1p)"] >= row["v(o1m)"]:
        raise BenchError(f"{where}: o1p {row['v(o1p)']:.3f} V is not under o1m {row['v(o1m)']:.3f} V")
    low, high = O1M_RANGE_V
    if not low <= row["v(o1m)"] <= high:
        raise BenchError(f"{where}: o1m at {row['v(o1m)']:.3f} V, outside {low} V to {high} V")
    for name, want in (("i(vcmpmeter)", COMPARATOR_UNITS * ptat_a), ("i(vdacmeter)", DAC_UNITS * flat_a / 2)):
        if abs(row[name] / want - 1) > CURRENT_TOLERANCE:
            raise BenchError(f"{where}: {name} is {row[name] * 1e6:.3f} uA against {want * 1e6:.3f} uA")


def check_bias(table):
    """Refuses a sweep in which a bias copy left its stand-in."""
    for copy, stand_in in (("v(xcmp.pbc)", "v(pbp)"), ("v(xdac.pflat)", "v(pbf)")):
        for tap, mine, theirs in zip(table["v(taps)"], table[copy], table[stand_in]):
            if abs(mine - theirs) > COPY_TOLERANCE_V:
                raise BenchError(f"at tap {tap:.5f} V: {copy} {mine:.3f} V against {stand_in} {theirs:.3f} V")


def row(table, index):
    return {column: values[index] for column, values in table.items()}


def one_edge(taps, comp, level, rising=True):
    """The one tap where comp crosses level, in the direction asked for along the sweep."""
    found = crossings(taps, comp, level)
    if len(found) != 1:
        raise BenchError(f"{len(found)} comparator transitions from {taps[0]:.5f} V to {taps[-1]:.5f} V, one expected")
    tap, upward = found[0]
    ascending = taps[-1] > taps[0]
    if upward != (rising == ascending):
        raise BenchError(f"comp {'falls' if rising else 'rises'} at {tap:.5f} V")
    return tap


def sweep(env, name, code, span, step, walk=0.0, done=0):
    """One dc sweep from the start state: the tap walks up by walk, then rises by span in steps of
    step. The walk takes as many points as the rise."""
    path_step = step / span
    path_start = 0.0 if walk else 1.0
    path_stop = 2.0
    count = points(path_start, path_stop, path_step)
    params = "\n".join([parameters(env, code, TAP_START_V, done, walk=walk, span=span,
                                   path_start=path_start, path_stop=path_stop + path_step / 2,
                                   path_step=path_step), started(env, code, done)])
    text = deck(env.header, env.netlist, env.root / BLOCK / "comparator_sweep.inc", env.root, params,
                f"comparator sweep {name}")
    (env.folder / "sweep.txt").unlink(missing_ok=True)
    try:
        simulate(env.folder, name, text)
    except BenchError as error:
        if stopped_only(faults((env.folder / f"{name}.log").read_text())):
            raise Stopped(str(error)) from None
        raise
    written = env.folder / f"{name}.txt"
    (env.folder / "sweep.txt").replace(written)
    table = read_table(written, COLUMNS, count)
    ptat, flat = bias(env.temp)
    check_start(row(table, 0), env.vdd, ptat, flat)
    check_bias(table)
    return table


def after(table, tap):
    """The points of a sweep from the first one at or past tap."""
    first = next((index for index, value in enumerate(table["v(taps)"]) if value >= tap - 1e-9), None)
    if first is None:
        raise BenchError(f"the sweep never reaches {tap:.5f} V")
    return {column: values[first:] for column, values in table.items()}


def covered(env, name, code, span, steps, walk=0.0):
    """The first sweep of the steps given that plain Newton does not stop."""
    for attempt, step in enumerate(steps):
        try:
            return sweep(env, f"{name}_{attempt}", code, span, step, walk=walk)
        except Stopped as error:
            stop = error
    raise BenchError(f"every {name} sweep stopped, the last with {stop}")


def rising_trip(env, code):
    """Tap at the rising trip, from a coarse sweep and a fine one that walks up to 1 mV under it."""
    level = env.vdd / 2
    coarse = covered(env, f"coarse_{code}", code, COARSE_SPAN_V, COARSE_STEPS_V)
    edge = one_edge(coarse["v(taps)"], coarse["v(comp)"], level)
    low = edge - FINE_BELOW_V
    fine = after(covered(env, f"fine_{code}", code, FINE_SPAN_V, FINE_STEPS_V, walk=low - TAP_START_V), low)
    return one_edge(fine["v(taps)"], fine["v(comp)"], level)


def transient(env, name, code, hold, final=None, edge=0):
    """One transient from the start state: the tap moves to hold, and at 40 us to final."""
    final = hold if final is None else final
    params = "\n".join([parameters(env, code, TAP_START_V, tap_hold=hold, tap_final=final, edge=edge,
                                   supply=env.vdd), started(env, code, 0)])
    text = deck(env.header, env.netlist, env.root / BLOCK / "comparator_tran.inc", env.root, params,
                f"comparator {name}")
    return figures(simulate(env.folder, name, text))


def trim_figures(trips):
    """Rows of the trim sweep, from the rising trips at codes 0, 31, 32 and 63 in V."""
    for code in (0, 31, 32, 63):
        if code not in trips:
            raise BenchError(f"no trip at code {code}")
    mv = {code: (tap - 0.5) * 1e3 for code, tap in trips.items()}
    step = (mv[0] - mv[63]) / 63
    if step <= 0:
        raise BenchError(f"code 63 trips at {mv[63]:.3f} mV, not under code 0 at {mv[0]:.3f} mV")
    dnl = (mv[31] - mv[32]) / step - 1
    return {
        "trip0_mv": mv[0], "trip31_mv": mv[31], "trip32_mv": mv[32], "trip63_mv": mv[63],
        "trim_range_lo_mv": mv[63], "trim_range_hi_mv": mv[0],
        "trim_step_mv": step, "dnl_mid_steps": dnl,
        "trim_reach_up_mv": mv[0], "trim_reach_down_mv": -mv[63], "dnl_mid_abs_steps": abs(dnl),
    }


def comp_state(found, name, supply_v, high):
    value = required(found, name)
    if (value < 0.9 * supply_v) if high else (value > 0.1 * supply_v):
        raise BenchError(f"{name} is {value:.3f} V, comp is not {'high' if high else 'low'}")
    return value


def slower(rise_us, fall_us):
    for name, value in (("rise", rise_us), ("fall", fall_us)):
        if not value > 0:
            raise BenchError(f"{name} decision of {value} us")
    return max(rise_us, fall_us)
