# ============================================================================
# cycle.py : figures of a whole power-cycle run
# ============================================================================
import json
import sys
from pathlib import Path

import numpy as np

from nvsram import MeasureError, environment, meas_value, read_table, report

# bit levels, as fractions of v(vdd)
HIGH_LEVEL = 0.7
LOW_LEVEL  = 0.3

# ramp levels, as fractions of the corner's VDD
RAMP_START = 0.05
RAMP_END   = 0.95

# memristor, kOhm
RON_KOHM  = 10.0
ROFF_KOHM = 100.0

NS = 1e-9


# ----------------------------------------------------------------------------
# schedule fields
# ----------------------------------------------------------------------------
def entry(mapping, key, where):
    if not isinstance(mapping, dict):
        raise MeasureError(f"{where} is not a JSON object")
    if key not in mapping:
        raise MeasureError(f"{where} has no key {key!r}")
    return mapping[key]


def number(mapping, key, where):
    value = entry(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{where}: {key!r} is not a number")
    return float(value)


def text(mapping, key, where):
    value = entry(mapping, key, where)
    if not isinstance(value, str) or not value:
        raise MeasureError(f"{where}: {key!r} is not a name")
    return value


def items(mapping, key, where):
    value = entry(mapping, key, where)
    if not isinstance(value, list) or not value:
        raise MeasureError(f"{where}: {key!r} is not a non-empty list")
    return value


def load_schedule(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read schedule {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"schedule {path} is not valid JSON: {error}") from None


# ----------------------------------------------------------------------------
# waveform helpers
# ----------------------------------------------------------------------------
def check_inside(time, moment, what):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{what} at {moment / NS:g} ns lies outside the data "
                           f"({time[0] / NS:g} to {time[-1] / NS:g} ns)")


def value_at(time, values, moment, what):
    check_inside(time, moment, what)
    return float(np.interp(moment, time, values))


def energy(time, power, start, stop, what):
    check_inside(time, start, what)
    check_inside(time, stop, what)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside],
                        [np.interp(stop, time, power)]))
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)))


def rising_crossing(time, values, level, after, what):
    """First time after `after` that values rise through level."""
    check_inside(time, after, what)
    later = time > after
    t = np.concatenate(([after], time[later]))
    v = np.concatenate(([np.interp(after, time, values)], values[later]))
    if v[0] >= level:
        raise MeasureError(f"{what} is already at {v[0]:.4g} V, above "
                           f"{level:.4g} V, at {after / NS:g} ns")
    above = np.flatnonzero(v >= level)
    if above.size == 0:
        raise MeasureError(f"{what} never rises to {level:.4g} V after "
                           f"{after / NS:g} ns")
    k = above[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


# ----------------------------------------------------------------------------
# memristor states from the log
# ----------------------------------------------------------------------------
def resistance_kohm(state, name):
    # As in the model, a small overshoot of the state past a bound is not
    # clamped; a state far outside 0 to 1 means a broken run.
    if not -0.05 <= state <= 1.05:
        raise MeasureError(f"{name}: state {state:g} is outside 0 to 1")
    return RON_KOHM * state + ROFF_KOHM * (1.0 - state)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def read_errors(table, schedule, time, supply):
    q_names = items(schedule, "q", "schedule")
    if len(q_names) != 16:
        raise MeasureError(f"schedule: 'q' names {len(q_names)} columns, not 16")
    q_columns = [table[name] for name in q_names]

    errors = restore_errors = restore_reads = bits_read = 0
    for index, read in enumerate(items(schedule, "reads", "schedule")):
        where = f"schedule read {index}"
        moment = number(read, "t_ns", where) * NS
        word = entry(read, "word", where)
        expect = entry(read, "expect", where)
        restore = entry(read, "restore", where)
        if isinstance(expect, bool) or not isinstance(expect, int) or not 0 <= expect <= 0xFFFF:
            raise MeasureError(f"{where}: 'expect' is not an integer 0 to 65535")
        if not isinstance(restore, bool):
            raise MeasureError(f"{where}: 'restore' is not true or false")

        vdd = value_at(time, supply, moment, f"read of word {word}")
        wrong = 0
        for bit, column in enumerate(q_columns):
            level = value_at(time, column, moment, f"read of word {word}")
            wanted = (expect >> bit) & 1
            if level > HIGH_LEVEL * vdd:
                wrong += wanted != 1
            elif level < LOW_LEVEL * vdd:
                wrong += wanted != 0
            else:
                wrong += 1
        errors += wrong
        bits_read += len(q_columns)
        if restore:
            restore_errors += wrong
            restore_reads += 1

    if restore_reads == 0:
        raise MeasureError("schedule has no read after restore")
    return errors, restore_errors, bits_read


def store_energy_pj(table, schedule, time, supply):
    """Largest energy drawn from VDD by one word's store: the sum over the
    word's windows, its RESET and its SET, wherever they stand in the store."""
    power = supply * -table[text(schedule, "supply_current", "schedule")]
    worst = None
    for index, store in enumerate(items(schedule, "stores", "schedule")):
        where = f"schedule store {index}"
        word = entry(store, "word", where)
        picojoules = 0.0
        for part, window in enumerate(items(store, "windows", where)):
            here = f"{where} window {part}"
            if not isinstance(window, list) or len(window) != 2:
                raise MeasureError(f"{here} is not a pair [from_ns, to_ns]")
            start, stop = (number({"ns": bound}, "ns", here) * NS for bound in window)
            if stop <= start:
                raise MeasureError(f"{here}: its end is not after its start")
            picojoules += energy(time, power, start, stop, f"store of word {word}") * 1e12
        worst = picojoules if worst is None else max(worst, picojoules)
    return worst


def ramp_figures(schedule, time, array_supply, corner_vdd):
    rise = number(schedule, "pwr_en_rise_ns", "schedule") * NS
    start = rising_crossing(time, array_supply, RAMP_START * corner_vdd, rise, "v(vdda)")
    end = rising_crossing(time, array_supply, RAMP_END * corner_vdd, rise, "v(vdda)")
    return (end - start) / 1e-6, (start - rise) / 1e-6, (end - rise) / 1e-6


def read_log(schedule, directory):
    log_path = directory / text(schedule, "log", "schedule")
    try:
        return log_path.read_text(errors="replace"), log_path
    except OSError as error:
        raise MeasureError(f"cannot read log {log_path}: {error}") from None


def device_figures(schedule, log, log_path):
    after_store = {"hrs": [], "lrs": []}
    after_restore = {"hrs": [], "lrs": []}
    for index, device in enumerate(items(schedule, "devices", "schedule")):
        where = f"schedule device {index}"
        name = text(device, "name", where)
        kind = entry(device, "state", where)
        if kind not in after_store:
            raise MeasureError(f"{where}: 'state' is not 'hrs' or 'lrs'")
        for phase, results in (("store", after_store), ("restore", after_restore)):
            meas = f"{phase}_{name}"
            results[kind].append(resistance_kohm(meas_value(log, meas, log_path), meas))

    for kind in after_store:
        if not after_store[kind]:
            raise MeasureError(f"schedule lists no {kind} device")
    return (min(after_store["hrs"]), max(after_store["lrs"]),
            max(after_restore["lrs"]), min(after_restore["hrs"]))


def start_figures(schedule, log, log_path):
    """As pwr_en rises: the largest split |q - qb| of any latch, in mV, and
    VDDA, in mV. A split left from before the power-off would argue for the
    stored data, so the restore must start from none; VDDA is common to both
    sides of every latch."""
    worst = None
    for index, pair in enumerate(items(schedule, "start_pairs", "schedule")):
        where = f"schedule start pair {index}"
        if not isinstance(pair, list) or len(pair) != 2:
            raise MeasureError(f"{where} is not a pair [q, qb]")
        for name in pair:
            if not isinstance(name, str) or not name:
                raise MeasureError(f"{where} holds something that is not a name")
        split = abs(meas_value(log, pair[0], log_path) - meas_value(log, pair[1], log_path))
        worst = split if worst is None else max(worst, split)
    vdda = meas_value(log, text(schedule, "start_vdda", "schedule"), log_path)
    return worst * 1e3, vdda * 1e3


# ----------------------------------------------------------------------------
# sequencer edges at the macro's pins
# ----------------------------------------------------------------------------
def pulse_figures(schedule, log, log_path):
    """Every pin edge that the log measured must trail its clock edge in the
    schedule by 0 to edge_lag_ns, or the store windows and read times would
    not be the run's. Each pulse figure is the shortest of its pulses."""
    lag = number(schedule, "edge_lag_ns", "schedule")
    measured = {}
    for index, edge in enumerate(items(schedule, "edges", "schedule")):
        where = f"schedule edge {index}"
        name = text(edge, "meas", where)
        planned = number(edge, "ns", where)
        at = meas_value(log, name, log_path) / NS
        if not 0.0 <= at - planned <= lag:
            raise MeasureError(f"{name} at {at:.6g} ns, not within {lag:g} ns after "
                               f"the schedule's {planned:g} ns")
        measured[name] = at

    pulses = entry(schedule, "pulses", "schedule")
    if not isinstance(pulses, dict) or not pulses:
        raise MeasureError("schedule: 'pulses' is not a non-empty object")
    figures = []
    for figure in pulses:
        widths = []
        for index, pair in enumerate(items(pulses, figure, "schedule pulses")):
            where = f"schedule pulse {figure} {index}"
            if not isinstance(pair, list) or len(pair) != 2:
                raise MeasureError(f"{where} is not a pair [rise, fall]")
            for name in pair:
                if name not in measured:
                    raise MeasureError(f"{where}: {name!r} is not an edge of the schedule")
            width = measured[pair[1]] - measured[pair[0]]
            if width <= 0:
                raise MeasureError(f"{where}: {pair[1]} is not after {pair[0]}")
            widths.append(width)
        figures.append((figure, min(widths)))
    return figures


def measure(schedule_path):
    directory = Path(environment("SIGNOFF_DIR"))
    corner_vdd_text = environment("SIGNOFF_VDD")
    try:
        corner_vdd = float(corner_vdd_text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {corner_vdd_text!r}, not a number") from None
    if not corner_vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is {corner_vdd_text!r}, not a supply")

    schedule = load_schedule(schedule_path)
    table = read_table(directory / text(schedule, "data", "schedule"))
    time = table["time"]
    supply = table[text(schedule, "vdd", "schedule")]
    array_supply = table[text(schedule, "vdda", "schedule")]

    errors, restore_errors, bits_read = read_errors(table, schedule, time, supply)
    store_pj = store_energy_pj(table, schedule, time, supply)
    ramp_us, ramp_delay_us, ramp_total_us = ramp_figures(schedule, time, array_supply, corner_vdd)

    restore_end = number(schedule, "restore_end_ns", "schedule") * NS
    drop_v = (value_at(time, supply, restore_end, "end of restore")
              - value_at(time, array_supply, restore_end, "end of restore"))

    log, log_path = read_log(schedule, directory)
    hrs_min, lrs_max, lrs_after, hrs_after_min = device_figures(schedule, log, log_path)
    leftover, vdda_start = start_figures(schedule, log, log_path)
    pulses = pulse_figures(schedule, log, log_path)

    return [
        ("errors",             errors),
        ("restore_errors",     restore_errors),
        ("store_pj",           store_pj),
        ("ramp_us",            ramp_us),
        ("ramp_delay_us",      ramp_delay_us),
        ("ramp_total_us",      ramp_total_us),
        ("leftover_mv",        leftover),
        ("vdda_start_mv",      vdda_start),
        ("vdda_drop_mv",       drop_v * 1e3),
        ("hrs_min_kohm",       hrs_min),
        ("lrs_max_kohm",       lrs_max),
        ("lrs_after_kohm",     lrs_after),
        ("hrs_after_min_kohm", hrs_after_min),
        ("bits_read",          bits_read),
        *pulses,
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nvsram.cycle SCHEDULE_JSON", file=sys.stderr)
        return 2
    return report("nvsram.cycle", lambda: measure(argv[0]))


if __name__ == "__main__":
    sys.exit(main())
