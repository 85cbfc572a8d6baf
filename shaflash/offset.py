"""Figures of the offset bench: each slice's threshold after calibration and with every trim at zero."""

import numpy as np

from . import measure
from .measure import MeasureError

SLICES = (1, 9, 18, 27, 36, 45, 54, 63)
# decisions of each search before its checks; the search with every trim at zero is scaled
# for each slice, so its bracket is as fine as its own last move
SEARCH_DECISIONS = {"after": 7, "before": 6}
CHECK_DECISIONS = 2
RESOLUTION = 0.1e-3
# the sampled inputs may bracket a little wider than the levels that the search set
BRACKET_MARGIN = 0.05e-3
# The last decision may move a slice's threshold by up to 0.3 mV, so a 0 above a 1 by less
# than that is memory within the budget; the checks sit 0.35 mV outside the bracket.
MEMORY = 0.3e-3
# The gain is fitted to the levels that the searches tried within GAIN_SPAN of the tap, which
# must spread over GAIN_SPREAD at least.
GAIN_SPAN, GAIN_SPREAD = 20e-3, 2e-3
# dout is read 1 ns after the bench clock's falling edge, where the bench's search reads it. The
# latch clock lags the bench clock by up to 0.6 ns, and a decision near threshold can take 1.8 ns
# at ss_cold, so an earlier instant can catch dout moving.
READ_DELAY = 1e-9
# the preamp outputs are read just before the strobe, when they have settled longest
OUTPUT_LEAD = 0.1e-9


def figures(folder):
    # post imports this module, so its reader is fetched at run time
    from .post import column, conditions, read_record

    vdd, _, _ = conditions()
    record = read_record(folder / "offset.txt")
    times = record["time"]
    en = column(record, "v(en)")
    first_rise = measure.crossing(times, en, vdd / 2)
    power_down = measure.crossing(times, en, vdd / 2, rising=False, after=first_rise)
    second_rise = measure.crossing(times, en, vdd / 2, after=power_down)
    phases = {"after": (first_rise, power_down), "before": (second_rise, times[-1])}

    found, gains = {}, {}
    for phase, (start, stop) in phases.items():
        searches = SEARCH_DECISIONS[phase]
        edges, checks = decision_edges(record, vdd, start, stop, phase)
        period = float(np.median(np.diff(edges)))
        reads = np.ceil(edges / period) * period + READ_DELAY
        for number in SLICES:
            inputs = sample(record, f"v(vin{number})", edges) - sample(record, f"v(xdut.tap{number})", edges)
            decisions = sample(record, f"v(xdut.dout{number - 1})", reads) > vdd / 2
            levels = sample(record, f"v(vin{number}_source)", edges)
            agree_with_search(levels, decisions, number, phase, searches)
            resolution = RESOLUTION + BRACKET_MARGIN
            if phase == "before":
                resolution = max(RESOLUTION, abs(levels[searches - 1] - levels[searches - 2])) + BRACKET_MARGIN
            found[phase, number] = threshold(inputs, decisions, checks, f"slice {number} {phase} calibration", resolution)
            outputs = (sample(record, f"v(xdut.xc{number}.outp)", edges - OUTPUT_LEAD)
                       - sample(record, f"v(xdut.xc{number}.outn)", edges - OUTPUT_LEAD))
            # The first trial follows the switch back to vin by a strobe. After calibration it sits
            # on the tap, where the output hardly moves, but with cal_en low it may lie mV away.
            fitted = ~checks & ((np.arange(edges.size) > 0) | (phase == "after"))
            gains.setdefault(number, []).append((inputs[fitted], outputs[fitted]))

    result = {}
    for phase in phases:
        for number in SLICES:
            result[f"{phase}_tap{number}_mv"] = 1e3 * found[phase, number]
        result[f"{phase}_mv"] = 1e3 * max(abs(found[phase, number]) for number in SLICES)

    trims = {number: trim_at(record, number - 1, power_down - 1e-9, vdd) for number in SLICES}
    result.update({f"trim_tap{number}": trims[number] for number in SLICES})
    step = trim_step({number: (found["after", number], found["before", number], trims[number]) for number in SLICES})
    if step is not None:
        result["trim_step_mv"] = 1e3 * step
    untrimmed = [abs(found["after", number] - found["before", number]) for number in SLICES if trims[number] == 0]
    if untrimmed:
        result["phase_gap_mv"] = 1e3 * max(untrimmed)

    slice_gains = [preamp_gain(np.concatenate([pair[0] for pair in pairs]), np.concatenate([pair[1] for pair in pairs]))
                   for pairs in gains.values()]
    result["preamp_gain_min"] = min(slice_gains)
    result["preamp_gain_max"] = max(slice_gains)
    return result


def sample(record, name, instants):
    from .post import column

    return measure.sample(record["time"], [column(record, name)], instants)[0]


def decision_edges(record, vdd, start, stop, phase):
    """Strobe edges of one search, and which of them are the checks at the end."""
    from .post import rising_edges

    searches = SEARCH_DECISIONS[phase]
    decisions = searches + CHECK_DECISIONS
    edges = rising_edges(record, "v(xdut.clkl_1)", vdd / 2, start)
    edges = edges[edges < stop]
    trial = sample(record, "v(trial)", edges) > 0.5
    if np.count_nonzero(trial) != decisions:
        raise MeasureError(f"the search {phase} calibration made {np.count_nonzero(trial)} decisions, not {decisions}")
    edges = edges[trial]
    checks = sample(record, "v(check)", edges) > 0.5
    if not np.array_equal(checks, np.arange(decisions) >= searches):
        raise MeasureError(f"the search {phase} calibration does not end with its {CHECK_DECISIONS} checks")
    return edges, checks


def agree_with_search(levels, decisions, number, phase, searches):
    """The search stepped down after each 1 and up after each 0 that we read."""
    moves = np.diff(levels[:searches])
    expected = np.where(decisions[:searches - 1], -1, 1)
    if np.any(np.sign(moves) != expected):
        step = int(np.flatnonzero(np.sign(moves) != expected)[0])
        raise MeasureError(f"slice {number} {phase} calibration: the search read decision {step} otherwise than the record")


def threshold(inputs, decisions, checks, name, resolution=RESOLUTION + BRACKET_MARGIN):
    """Midway between the highest input decided 0 and the lowest decided 1.

    Every decision must agree with one threshold to within MEMORY; a 1 further below a 0 is a
    slice that is not monotonic in its input, and the checks must land on the expected side.
    The bracket must be within resolution.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    checks = np.asarray(checks, dtype=bool)
    if not inputs.shape == decisions.shape == checks.shape or inputs.size == 0:
        raise MeasureError(f"{name}: the decisions do not match the inputs")
    searched = decisions[~checks]
    if searched.all() or not searched.any():
        raise MeasureError(f"{name}: the threshold lies beyond the search")
    if not checks.any() or decisions[checks].all() or not decisions[checks].any():
        raise MeasureError(f"{name}: the checks do not straddle the threshold")
    low, high = inputs[~decisions].max(), inputs[decisions].min()
    if low - high > MEMORY:
        raise MeasureError(f"{name}: decisions not monotonic in the input, a 0 at {1e3 * low:+.3f} mV "
                           f"and a 1 at {1e3 * high:+.3f} mV")
    if high - low > resolution:
        raise MeasureError(f"{name}: the threshold is only known within {1e3 * (high - low):.3f} mV")
    return 0.5 * (low + high)


def trim_at(record, index, instant, vdd):
    bits = [sample(record, f"v(xdut.trim{index}_{bit})", [instant])[0] > vdd / 2 for bit in range(4, -1, -1)]
    value = sum(int(bit) << (4 - place) for place, bit in enumerate(bits))
    return value - 32 if value >= 16 else value


def trim_step(slices):
    """Threshold moved per trim unit, a least-squares fit over the slices with a trim other than zero.

    slices maps each slice to (threshold after calibration, threshold with zero trim, trim).
    None when every trim is zero.
    """
    trims = np.array([trim for _, _, trim in slices.values()], dtype=float)
    moves = np.array([after - before for after, before, _ in slices.values()])
    if not np.any(trims):
        return None
    return float(trims @ moves / (trims @ trims))


def preamp_gain(inputs, outputs):
    """Slope of the preamp's differential output against its input within GAIN_SPAN of zero."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    near = np.abs(inputs) <= GAIN_SPAN
    if np.count_nonzero(near) < 4 or np.ptp(inputs[near]) < GAIN_SPREAD:
        raise MeasureError("too few search levels near the tap to fit the preamp gain")
    return float(np.polyfit(inputs[near], outputs[near], 1)[0])
