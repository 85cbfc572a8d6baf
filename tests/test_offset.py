from pathlib import Path

import numpy as np
import pytest

from shaflash import offset
from shaflash.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 5e-9
CODE = 50e-6
MOVES = {"after": (64, 32, 16, 8, 4, 2), "before": (32, 16, 8, 4, 2)}
MARGIN = 7
STEP_LOW, STEP_HIGH = 0.6e-3, 4.4e-3
TAPS = {number: 0.100 + number * 0.008 for number in offset.SLICES}
# cycles of the two wakes: en rises, the search starts, en falls
AFTER = (1, 14, 25)
BEFORE = (26, 34, 43)


@pytest.fixture(autouse=True)
def conditions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFP", "0.612")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.100")


def search(decide, moves, centre=0.0, scale=1):
    """Trial codes and decisions of the bench's search and its two checks, and its bracket."""
    code, low, high, trials, decisions = centre, None, None, [], []
    for index in range(len(moves) + 1):
        trials.append(code)
        decisions.append(decide(code))
        if decisions[-1]:
            high = code if high is None else min(high, code)
        else:
            low = code if low is None else max(low, code)
        if index < len(moves):
            code += -moves[index] * scale if decisions[-1] else moves[index] * scale
    low, high = low or 0.0, high or 0.0
    trials += [low - MARGIN, high + MARGIN]
    return trials, decisions + [decide(code) for code in trials[-2:]], low, high


def prior(low, high, trim):
    """Centre and scale of the search with every trim at zero, as the bench sets them."""
    spread = (abs(trim) * (STEP_HIGH - STEP_LOW) / 2 + 1e-3) / CODE
    scale = max(1, int(np.ceil(spread / sum(MOVES["before"]))))
    return (low + high) / 2 - trim * (STEP_HIGH + STEP_LOW) / 2 / CODE, scale


def phase_columns(times, phase, searches, gains):
    """Columns of one wake: each slice's trials (codes) and decisions, held from one change to the next."""
    _, first, _ = phase
    count = len(next(iter(searches.values()))[0])
    changes = (first + np.arange(count + 1)) * PERIOD + 0.35e-9
    strobes = changes + 2.15e-9
    held = np.searchsorted(changes, times, side="right") - 1
    shown = np.searchsorted(strobes + 0.7e-9, times, side="right") - 1
    columns = {}
    for number, (trials, decisions) in searches.items():
        levels = np.array(list(trials) + [trials[-1]]) * CODE
        decisions = np.array(decisions, dtype=float)
        level = np.where(held >= 0, levels[np.clip(held, 0, count)], 0.0)
        dout = np.where((shown >= 0) & (shown < count), decisions[np.clip(shown, 0, count - 1)], 0.0) * VDD
        columns[number] = (level, dout, gains[number] * np.clip(level, -0.05, 0.05))
    trial = ((held >= 0) & (held < count)).astype(float)
    check = ((held >= count - 2) & (held < count)).astype(float)
    return columns, trial, check


def offset_record(after, before, trims=None, gains=None, step=50e-12, moves_after=MOVES["after"]):
    """A record of the offset bench; after and before map each slice to its decide function."""
    trims = trims or {number: 0 for number in offset.SLICES}
    gains = gains or {number: 4.0 for number in offset.SLICES}
    times = np.arange(0, (BEFORE[2] + 2) * PERIOD, step)
    en = np.zeros_like(times)
    for start, _, stop in (AFTER, BEFORE):
        en[(times > start * PERIOD) & (times < stop * PERIOD)] = VDD
    record = {"time": times, "v(en)": en,
              "v(xdut.clkl_1)": np.where((times / PERIOD) % 1.0 >= 0.5, VDD, 0.0)}
    searches_after, searches_before = {}, {}
    for number in offset.SLICES:
        trials, decisions, low, high = search(after[number], moves_after)
        searches_after[number] = (trials, decisions)
        centre, scale = prior(low, high, trims[number])
        searches_before[number] = search(before[number], MOVES["before"], centre, scale)[:2]
    phases = [phase_columns(times, AFTER, searches_after, gains), phase_columns(times, BEFORE, searches_before, gains)]
    in_after = times < BEFORE[0] * PERIOD
    record["v(trial)"] = np.where(in_after, phases[0][1], phases[1][1])
    record["v(check)"] = np.where(in_after, phases[0][2], phases[1][2])
    for number in offset.SLICES:
        level = np.where(in_after, phases[0][0][number][0], phases[1][0][number][0])
        record[f"v(vin{number}_source)"] = TAPS[number] + level
        record[f"v(vin{number})"] = TAPS[number] + level
        record[f"v(xdut.tap{number})"] = np.full_like(times, TAPS[number])
        differential = np.where(in_after, phases[0][0][number][2], phases[1][0][number][2])
        record[f"v(xdut.xc{number}.outp)"] = 0.28 + differential / 2
        record[f"v(xdut.xc{number}.outn)"] = 0.28 - differential / 2
        record[f"v(xdut.dout{number - 1})"] = np.where(in_after, phases[0][0][number][1], phases[1][0][number][1])
        code = trims[number] & 31
        for bit in range(5):
            record[f"v(xdut.trim{number - 1}_{bit})"] = np.where(in_after, VDD * ((code >> bit) & 1), 0.0)
    return record


def write_record(folder, record):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    (folder / "offset.txt").write_text(" ".join(names) + "\n"
                                      + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def at(threshold):
    """A clean slice with its threshold in volts."""
    return lambda code: code * CODE > threshold


def uniform(threshold):
    return {number: at(threshold) for number in offset.SLICES}


def test_thresholds_and_worst_slices(tmp_path):
    after = uniform(0.4e-3)
    after[27] = at(-2.93e-3)
    before = uniform(0.3e-3)
    before[27] = at(-2.21e-3)
    # a trim of -7 predicts slice 63 near 17.9 mV with cal_en low, so its search is scaled
    before[63] = at(17.38e-3)
    trims = {number: 0 for number in offset.SLICES}
    trims[63] = -7
    write_record(tmp_path, offset_record(after, before, trims))
    figures = offset.figures(tmp_path)
    assert figures["after_tap27_mv"] == pytest.approx(-2.93, abs=0.05)
    assert figures["after_tap1_mv"] == pytest.approx(0.4, abs=0.05)
    assert figures["after_mv"] == pytest.approx(2.93, abs=0.05)
    assert figures["before_tap1_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["before_tap63_mv"] == pytest.approx(17.38, abs=0.25)
    assert figures["before_mv"] == pytest.approx(17.38, abs=0.25)
    assert figures["phase_gap_mv"] == pytest.approx(0.72, abs=0.1)


def test_worst_slice_in_the_other_order(tmp_path):
    after = uniform(-0.4e-3)
    after[1] = at(2.93e-3)
    after[63] = at(-1.5e-3)
    before = uniform(-0.3e-3)
    before[1] = at(2.9e-3)
    before[63] = at(-1.4e-3)
    before[9] = at(-17.38e-3)
    trims = {number: 0 for number in offset.SLICES}
    trims[9] = 7
    write_record(tmp_path, offset_record(after, before, trims))
    figures = offset.figures(tmp_path)
    assert figures["after_mv"] == pytest.approx(2.93, abs=0.05)
    assert figures["after_tap63_mv"] == pytest.approx(-1.5, abs=0.06)
    assert figures["before_mv"] == pytest.approx(17.38, abs=0.25)
    assert figures["before_tap9_mv"] == pytest.approx(-17.38, abs=0.25)


def test_trim_step_and_preamp_gain(tmp_path):
    trims = {number: 0 for number in offset.SLICES}
    trims.update({9: 3, 45: -5})
    gains = {number: 4.0 for number in offset.SLICES}
    gains.update({18: 3.5, 54: 4.6})
    before = uniform(0.2e-3)
    before[9] = at(-4.0e-3)
    before[45] = at(7.0e-3)
    after = uniform(0.2e-3)
    after[9] = at(-4.0e-3 + 3 * 1.5e-3)
    after[45] = at(7.0e-3 - 5 * 1.5e-3)
    write_record(tmp_path, offset_record(after, before, trims, gains))
    figures = offset.figures(tmp_path)
    assert figures["trim_tap9"] == 3
    assert figures["trim_tap45"] == -5
    assert figures["trim_step_mv"] == pytest.approx(1.5, abs=0.05)
    assert figures["preamp_gain_min"] == pytest.approx(3.5, rel=0.01)
    assert figures["preamp_gain_max"] == pytest.approx(4.6, rel=0.01)
    assert figures["phase_gap_mv"] == pytest.approx(0.0, abs=0.06)


def test_no_trim_step_while_every_trim_is_zero(tmp_path):
    write_record(tmp_path, offset_record(uniform(0.1e-3), uniform(0.3e-3)))
    assert "trim_step_mv" not in offset.figures(tmp_path)


def test_a_slice_that_flips_back_is_refused(tmp_path):
    after = uniform(0.4e-3)
    # decides 1 on its tap although its threshold is 0.4 mV higher, as a slice with memory might
    after[36] = lambda code: code * CODE > 0.4e-3 or code == 0
    write_record(tmp_path, offset_record(after, uniform(0.0)))
    with pytest.raises(MeasureError, match="slice 36 after calibration"):
        offset.figures(tmp_path)


def test_memory_within_the_budget_gives_the_middle(tmp_path):
    after = uniform(0.4e-3)
    # a 0.2 mV band in which slice 18 decides 1 only after a 1, as a latch with memory might
    state = {"last": False}

    def remembering(code):
        level = code * CODE
        decided = level > 0.5e-3 or (state["last"] and level > 0.3e-3)
        state["last"] = decided
        return decided

    after[18] = remembering
    write_record(tmp_path, offset_record(after, uniform(0.0)))
    figures = offset.figures(tmp_path)
    assert 0.25 <= figures["after_tap18_mv"] <= 0.55


def test_a_check_on_the_wrong_side_is_refused(tmp_path):
    before = uniform(0.4e-3)
    calls = {"count": 0}

    def late(code):
        calls["count"] += 1
        # the search itself is clean, the check 0.35 mV below the threshold reads 1
        return code * CODE > 0.4e-3 or (calls["count"] > 6 and code * CODE > -0.1e-3)

    before[54] = late
    write_record(tmp_path, offset_record(uniform(0.0), before))
    with pytest.raises(MeasureError, match="slice 54 before calibration"):
        offset.figures(tmp_path)


def test_a_threshold_beyond_the_search_is_refused(tmp_path):
    after = uniform(0.0)
    after[18] = at(6.5e-3)
    write_record(tmp_path, offset_record(after, uniform(0.0)))
    with pytest.raises(MeasureError, match="beyond the search"):
        offset.figures(tmp_path)


def test_a_short_search_is_refused(tmp_path):
    record = offset_record(uniform(0.0), uniform(0.0))
    record["v(trial)"][record["time"] > (BEFORE[1] + 5) * PERIOD] = 0.0
    write_record(tmp_path, record)
    with pytest.raises(MeasureError, match="decisions"):
        offset.figures(tmp_path)


def test_a_coarse_bracket_after_calibration_is_refused(tmp_path):
    write_record(tmp_path, offset_record(uniform(0.4e-3), uniform(0.4e-3), moves_after=(64, 32, 16, 8, 4, 4)))
    with pytest.raises(MeasureError, match="within"):
        offset.figures(tmp_path)


def test_a_trim_that_predicts_wrongly_leaves_the_threshold_beyond_the_search(tmp_path):
    # a trim of +2 predicts about -5 mV with cal_en low, and the search reaches 6.2 mV either side
    trims = {number: 0 for number in offset.SLICES}
    trims[45] = 2
    before = uniform(0.4e-3)
    before[45] = at(2.5e-3)
    write_record(tmp_path, offset_record(uniform(0.4e-3), before, trims))
    with pytest.raises(MeasureError, match="slice 45 before calibration"):
        offset.figures(tmp_path)


def test_a_missing_column_is_refused(tmp_path):
    record = offset_record(uniform(0.0), uniform(0.0))
    del record["v(xdut.xc45.outn)"]
    write_record(tmp_path, record)
    with pytest.raises(MeasureError, match="outn"):
        offset.figures(tmp_path)


@pytest.mark.parametrize("case", ["garbled_record.txt", "short_row_record.txt", "unnamed_record.txt"])
def test_a_bad_record_is_refused(tmp_path, case):
    (tmp_path / "offset.txt").write_text((CASES / case).read_text())
    with pytest.raises(MeasureError):
        offset.figures(tmp_path)


def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        offset.figures(tmp_path)


def test_preamp_gain_needs_spread_levels():
    inputs = np.array([0.1, 0.4, 0.7, 1.0, 1.3]) * 1e-3
    with pytest.raises(MeasureError, match="too few"):
        offset.preamp_gain(inputs, 3.0 * inputs)
    inputs = np.array([-1.2, -0.3, 0.4, 1.1, 2.5]) * 1e-3
    assert offset.preamp_gain(inputs, 3.0 * inputs + 0.01) == pytest.approx(3.0)


def test_a_threshold_near_the_reach_still_gives_a_gain(tmp_path):
    after = uniform(0.2e-3)
    after[36] = at(5.9e-3)
    before = uniform(0.2e-3)
    before[36] = at(5.9e-3)
    gains = {number: 4.0 for number in offset.SLICES}
    gains[36] = 3.3
    write_record(tmp_path, offset_record(after, before, gains=gains))
    figures = offset.figures(tmp_path)
    assert figures["after_tap36_mv"] == pytest.approx(5.9, abs=0.06)
    assert figures["preamp_gain_min"] == pytest.approx(3.3, rel=0.01)
