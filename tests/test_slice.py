import sys

import pytest

from shaflash import slice as bench
from shaflash.slice import NotMonotonic, SliceError, SpiceError

STEP = 1e-3


class ModelSlice:
    """A comparator whose threshold moves by STEP a code, and by half a step down while cal is in."""

    def __init__(self, offset, step=STEP):
        self.offset = offset
        self.step = step
        self.trials = []

    def threshold(self, code, cal=0):
        return self.offset + self.step * (code - 0.5 * cal)

    def calibrating(self, before, trial):
        self.trials.append(trial)
        return int(0 > self.threshold(trial, cal=1))

    def converting(self, code):
        return lambda vin: int(vin > self.threshold(code))


# trim lines

@pytest.mark.parametrize("code, lines", [(0, (0, 0, 0, 0, 0)), (1, (0, 0, 0, 0, 1)), (-1, (1, 1, 1, 1, 1)),
                                         (15, (0, 1, 1, 1, 1)), (-16, (1, 0, 0, 0, 0)), (-6, (1, 1, 0, 1, 0))])
def test_trim_lines_are_twos_complement(code, lines):
    assert bench.trim_lines(code) == lines


@pytest.mark.parametrize("code", [16, -17])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        bench.trim_lines(code)


def test_lines_of_calibration_and_conversion():
    assert bench.Lines(-1, cal=1, sel=1).levels() == dict(sel=1, selb=0, cal=1, trim4=1, trim3=1, trim2=1,
                                                          trim1=1, trim0=1)
    assert bench.Lines(3).levels() == dict(sel=0, selb=1, cal=0, trim4=0, trim3=0, trim2=0, trim1=1, trim0=1)


# search

def test_search_above_tap_by_most_of_a_step():
    model = ModelSlice(0.9 * STEP)
    code, decisions = bench.search_trim(model.calibrating)
    assert decisions == [0, 1, 1, 1, 1]
    assert model.trials == [0, -8, -4, -2, -1]
    assert code == -1
    assert abs(model.threshold(code)) <= 0.5 * STEP


def test_search_below_tap_by_most_of_a_step():
    model = ModelSlice(-0.9 * STEP)
    code, decisions = bench.search_trim(model.calibrating)
    assert decisions == [1, 0, 0, 0, 1]
    assert model.trials == [0, 8, 4, 2, 1]
    assert code == 1
    assert abs(model.threshold(code)) <= 0.5 * STEP


def test_search_passes_the_previous_trial():
    pairs = []

    def decide(before, trial):
        pairs.append((before, trial))
        return 1

    assert bench.search_trim(decide) == (15, [1, 1, 1, 1, 1])
    assert pairs == [(0, 0), (0, 8), (8, 12), (12, 14), (14, 15)]


@pytest.mark.parametrize("offset", [-15.4 * STEP, -3.3 * STEP, 0.2 * STEP, 7.6 * STEP, 15.4 * STEP])
def test_search_ends_within_half_a_step(offset):
    model = ModelSlice(offset)
    code, _ = bench.search_trim(model.calibrating)
    assert abs(model.threshold(code)) <= 0.5 * STEP


def test_search_refuses_a_decision_that_is_no_bit():
    with pytest.raises(SliceError):
        bench.search_trim(lambda before, trial: 0.5)


def test_neighbour_code_stays_in_range():
    assert bench.neighbour_code(3) == 4
    assert bench.neighbour_code(15) == 14
    assert bench.neighbour_code(-16) == -15


# threshold

def test_bisection_finds_a_known_threshold():
    level = 0.3127345
    found = bench.threshold(lambda vin: int(vin > level), 0.3, bench.WINDOW)
    assert abs(found - level) <= bench.RESOLUTION / 2


def test_bisection_counts_its_trials():
    calls = []

    def decide(vin):
        calls.append(vin)
        return int(vin > 0.1)

    bench.bisect(decide, 0.1 - bench.WINDOW, 0.1 + bench.WINDOW)
    assert len(calls) == 2 + 12


@pytest.mark.parametrize("level", [0.3 - 0.061, 0.3 + 0.061])
def test_threshold_outside_the_window_fails(level):
    with pytest.raises(SliceError):
        bench.threshold(lambda vin: int(vin > level), 0.3, bench.WINDOW)


def test_reversed_slice_fails():
    with pytest.raises(SliceError):
        bench.threshold(lambda vin: int(vin < 0.3), 0.3, bench.WINDOW)


def test_flipping_slice_is_not_monotonic():
    # 1 above 0.3 V, except for a band 0.1 mV wide just above the threshold
    def decide(vin):
        return int(vin > 0.3 and not 0.3 + 0.15e-3 < vin < 0.3 + 0.25e-3)

    with pytest.raises(NotMonotonic):
        bench.threshold(decide, 0.3, bench.WINDOW)


def test_model_slice_after_search_and_conversion():
    model = ModelSlice(2.3 * STEP)
    code, _ = bench.search_trim(model.calibrating)
    found = bench.threshold(model.converting(code), 0.0, bench.WINDOW)
    assert code == -2
    assert found == pytest.approx(0.3 * STEP, abs=bench.RESOLUTION)


# ngspice output

def test_values_are_read():
    text = "ngspice 5 -> print a b\na = 1.5e+00\nb = -2.0000000000e-03\n"
    assert bench.parse_values(text, ["a", "b"]) == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", [
    "",
    "dout_first = 1.0e-02\n",
    "dout_first = 1.0e-02\ndout_second = 1.8.0\n",
    "dout_first = nan\ndout_second = 1.0\n",
    "Error: measure  dout_second  find(AT) : out of interval\n meas tran dout_second failed!\n"
    "dout_first = 0\ndout_second = 0\n",
    "doAnalyses: TRAN:  Timestep too small\ndout_first = 0\ndout_second = 0\n",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(SpiceError):
        bench.parse_values(text, ["dout_first", "dout_second"])


def test_simulator_that_stops_raises(tmp_path):
    session = bench.Ngspice(tmp_path, tmp_path / "log", program=(sys.executable, "-c", "print('garbage')"),
                            timeout=20)
    with pytest.raises(SpiceError):
        session.run(["tran 10p 1n"])
    session.close()


def test_simulator_that_answers_nothing_raises(tmp_path):
    program = (sys.executable, "-c", "import sys; sys.stdin.read()")
    session = bench.Ngspice(tmp_path, tmp_path / "log", program=program, timeout=0.5)
    with pytest.raises(SpiceError):
        session.run(["tran 10p 1n"])
    session.close()


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "VTAP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
