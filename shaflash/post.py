"""Figures of the transistor benches, read from the records that their decks write with wrdata.

Run after a deck, in the project's root, with SIGNOFF_DIR naming the run's folder and SIGNOFF_VDD,
SIGNOFF_VREFP and SIGNOFF_VREFN its conditions. Prints 'name = value' lines and exits non-zero when
a record is missing or can't give its figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from . import offset as offset_bench
from .measure import MeasureError

# The code that a read just before rising edge j shows was sampled at edge j - LATENCY:
# falling-edge register, rising-edge register and two counter stages.
LATENCY = 4
READ_BEFORE = 0.4e-9
# The comparators sample the input about 0.15 to 0.25 ns before the clock edge (preamp and switch).
APERTURE_DELAYS = np.arange(0, 601e-12, 10e-12)
SINE_SAMPLES, SINE_CYCLES = 128, 61
COMPARATORS = 63
# Power-down is read over whole clock cycles from STANDBY_SETTLE on, after the clock's first
# edges; its two halves must agree within STANDBY_DRIFT (or STANDBY_DRIFT_SHARE of the current).
STANDBY_SETTLE = 5e-9
STANDBY_CYCLES = 4
STANDBY_DRIFT, STANDBY_DRIFT_SHARE = 0.2e-6, 0.02


def read_record(path):
    """{name: column} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line does not name the columns")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise MeasureError(f"{path}: the rows do not match the {len(names)} named columns")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(record, name):
    if name not in record:
        raise MeasureError(f"the record has no column {name}")
    return record[name]


def conditions():
    try:
        return tuple(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREFP", "VREFN"))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the run's conditions are not set: {error}") from None


def rising_edges(record, name, threshold, after=-np.inf):
    times, values = record["time"], column(record, name)
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    edges = times[index] + (threshold - values[index]) / (values[index + 1] - values[index]) * (times[index + 1] - times[index])
    return edges[edges > after]


def code_stream(record, vdd, after=-np.inf):
    """(sampling edges, codes, valid) for every read: each code read just before an edge, with the edge it was sampled at."""
    edges = rising_edges(record, "v(xdut.clkl_1)", vdd / 2, after)
    if edges.size <= LATENCY:
        raise MeasureError("too few clock edges in the record")
    reads = edges[LATENCY:] - READ_BEFORE
    bits = measure.sample(record["time"], [column(record, f"v(code{bit})") for bit in range(5, -1, -1)], reads)
    codes = measure.to_code(bits, vdd / 2)
    valid = measure.sample(record["time"], [column(record, "v(valid)")], reads)[0] > vdd / 2
    return edges[:-LATENCY], codes, valid


def average(record, expression, start, stop):
    times = record["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("an averaging window lies outside the record")
    inside = (times >= start) & (times <= stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    values = np.interp(grid, times, expression)
    return float(np.trapezoid(values, grid) / (stop - start))


def pin_currents(record):
    """Current into the converter at each supply and reference pin."""
    return {"supply": -column(record, "i(vsupply)"), "vrefp": -column(record, "i(vrp)"),
            "vrefn": -column(record, "i(vrn)"), "iref": column(record, "i(viref)")}


def standby(folder):
    vdd, _, _ = conditions()
    record = read_record(folder / "standby.txt")
    if np.max(column(record, "v(en)")) > vdd / 2:
        raise MeasureError("en rose during the standby record")

    # Whole clock cycles, so that the charge each edge couples in and out cancels. Each
    # bound lies a quarter period after a rising edge, clear of both edges' spikes.
    edges = rising_edges(record, "v(clk)", vdd / 2, after=STANDBY_SETTLE)
    if edges.size >= 2:
        edges = edges + 0.25 * float(np.median(np.diff(edges)))
        edges = edges[edges < record["time"][-1]]
    cycles = (edges.size - 1) // 2 * 2
    if cycles < STANDBY_CYCLES:
        raise MeasureError(f"fewer than {STANDBY_CYCLES} clock cycles after {STANDBY_SETTLE * 1e9:g} ns")
    start, middle, stop = edges[0], edges[cycles // 2], edges[cycles]

    pins = pin_currents(record)
    figures = {"pd_ua": 0.0}
    halves = [0.0, 0.0]
    for name, current in pins.items():
        value = average(record, current, start, stop)
        figures["pd_ua"] += abs(value) * 1e6
        figures[f"pd_{name}_ua"] = value * 1e6
        for half, (begin, end) in enumerate(((start, middle), (middle, stop))):
            halves[half] += abs(average(record, current, begin, end))
    figures["pd_iref_v"] = average(record, column(record, "v(iref)"), start, stop)
    figures["pd_vddl_v"] = average(record, column(record, "v(vddl)"), start, stop)
    figures["pd_drift_ua"] = (halves[1] - halves[0]) * 1e6
    if abs(halves[1] - halves[0]) > max(STANDBY_DRIFT, STANDBY_DRIFT_SHARE * figures["pd_ua"] * 1e-6):
        raise MeasureError(f"the power-down current has not settled: {halves[0] * 1e6:.3f} uA, then "
                           f"{halves[1] * 1e6:.3f} uA over the window's two halves")

    # an output latch left half-way draws current through both its stages
    inside = (record["time"] >= start) & (record["time"] <= stop)
    for index in range(COMPARATORS):
        levels = column(record, f"v(xdut.dout{index})")[inside]
        if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
            raise MeasureError(f"dout{index} sits between the rails at power-down, "
                               f"{levels.min():.3f} to {levels.max():.3f} V")
    figures["cycles"] = cycles
    return figures


def wake(folder):
    vdd, vrefp, vrefn = conditions()
    record = read_record(folder / "wake.txt")
    en_rise = measure.crossing(record["time"], column(record, "v(en)"), vdd / 2)
    valid_rise = measure.crossing(record["time"], column(record, "v(valid)"), vdd / 2, after=en_rise)
    figures = {"wake_ns": measure.wake_time(en_rise, valid_rise) * 1e9}
    # A failed operating point can leave the logic rail up through the short power-down, which
    # would release the logic's reset early.
    rail = column(record, "v(vddl)")[record["time"] < en_rise]
    if rail.size == 0 or np.max(rail[rail.size // 2:]) > 0.1 * vdd:
        raise MeasureError("the logic rail is not down before en rises")

    edges, codes, valid = code_stream(record, vdd, after=en_rise)
    pins = pin_currents(record)
    power = (vdd * pins["supply"] + vrefp * pins["vrefp"] + vrefn * pins["vrefn"]
             + column(record, "v(iref)") * pins["iref"])
    # the active power comes from the last whole cycles, all of them converting
    cycles = 16
    last = rising_edges(record, "v(xdut.clkl_1)", vdd / 2, after=valid_rise)[-cycles - 1:]
    if last.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles} clock cycles after valid rises to average the active power")
    figures["active_mw"] = average(record, power, last[0], last[-1]) * 1e3

    # valid rides with the code, so it marks the converted samples
    if np.count_nonzero(valid) < 12:
        raise MeasureError("fewer than 12 converted codes after wake-up")
    errors, delay = measure.aligned_code_errors(record["time"], column(record, "v(vin)"), edges[valid], codes[valid],
                                                vrefn, (vrefp - vrefn) / 64, APERTURE_DELAYS)
    figures["code_errors"] = errors
    figures["aperture_ps"] = delay * 1e12
    figures["codes_checked"] = int(np.count_nonzero(valid))
    return figures


def ramp(folder):
    vdd, vrefp, vrefn = conditions()
    record = read_record(folder / "ramp.txt")
    edges, codes, valid = code_stream(record, vdd)
    if np.count_nonzero(valid) < 64:
        raise MeasureError("fewer valid codes than there are codes")
    codes, edges = codes[valid], edges[valid]
    vin = measure.sample(record["time"], [column(record, "v(vin)")], edges)[0]
    figures = {"missing_codes": measure.missing_codes(codes), "first_code": int(codes[0]), "last_code": int(codes[-1])}
    figures["wraps"] = int(np.count_nonzero(np.diff(codes) < -4))
    # DNL and INL only where the ramp shows every transition; they are printed for the record
    lsb = (vrefp - vrefn) / 64
    order = np.argsort(vin, kind="stable")
    levels = measure.transitions_from_ramp(codes[order], vin[order])
    figures["transitions_found"] = int(np.count_nonzero(np.isfinite(levels)))
    if figures["transitions_found"] == levels.size:
        dnl, inl = measure.dnl_inl(levels, lsb, vrefn + lsb)
        figures["dnl_peak_lsb"] = float(np.max(np.abs(dnl)))
        figures["inl_peak_lsb"] = measure.peak_inl(inl)
    return figures


def sine(folder):
    vdd, _, _ = conditions()
    record = read_record(folder / "sine.txt")
    edges, codes, valid = code_stream(record, vdd)
    codes, edges = codes[valid], edges[valid]
    if codes.size < SINE_SAMPLES:
        raise MeasureError(f"only {codes.size} valid codes, fewer than {SINE_SAMPLES}")
    codes, edges = codes[:SINE_SAMPLES], edges[:SINE_SAMPLES]
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d")
    sndr = measure.sndr_db(codes, SINE_CYCLES)
    # the middle tap's swing over the converted samples, about its own mean
    tap = column(record, "v(xdut.tap32)")
    mean = average(record, tap, edges[0], edges[-1])
    swing = np.sqrt(average(record, (tap - mean) ** 2, edges[0], edges[-1]))
    return {"sndr_db": sndr, "enob_bits": (sndr - 1.76) / 6.02, "tap32_swing_mv": swing * 1e3}


BENCHES = {"standby": standby, "wake": wake, "ramp": ramp, "offset": offset_bench.figures, "sine": sine}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m shaflash.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
