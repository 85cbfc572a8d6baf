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


# memory of the last decision

class MemorySlice:
    """A comparator whose threshold moves by memory towards its last decision."""

    def __init__(self, offset, memory):
        self.offset = offset
        self.memory = memory
        self.last = 0
        self.primes = []

    def cycle(self, level):
        shift = -self.memory if self.last else self.memory
        self.last = int(level > self.offset + shift)
        return self.last

    def decide(self, level, previous, prime):
        self.primes.append(prime)
        if self.cycle(prime) != previous:
            raise NotMonotonic("prime")
        return self.cycle(level)


def test_prime_follows_the_nearest_known_level():
    model = MemorySlice(2.3e-3, 0.5e-3)
    primed = bench.Primed(model.decide, 0, -0.06, 0.06)
    assert primed.prime() == pytest.approx(-0.06 - bench.PRIME_MARGIN)
    assert primed(0.0) == 0
    assert primed.prime() == pytest.approx(-bench.PRIME_MARGIN)
    assert primed(0.03) == 1
    assert primed.prime() == pytest.approx(-bench.PRIME_MARGIN)
    assert bench.Primed(model.decide, 1, -0.06, 0.06).prime() == pytest.approx(0.06 + bench.PRIME_MARGIN)


@pytest.mark.parametrize("previous, shift", [(0, 1), (1, -1)])
def test_threshold_after_a_held_decision(previous, shift):
    model = MemorySlice(2.3e-3, 0.5e-3)
    found = bench.threshold_after(model.decide, previous, 0.0, bench.WINDOW)
    assert found == pytest.approx(2.3e-3 + shift * 0.5e-3, abs=bench.RESOLUTION)
    assert abs(model.primes[-1] - found) < bench.PRIME_MARGIN + 0.5e-3


def test_threshold_pair_searches_near_the_first():
    model = MemorySlice(-4.1e-3, 0.6e-3)
    after_zero, after_one = bench.threshold_pair(model.decide, 0.0, bench.WINDOW)
    assert after_zero == pytest.approx(-3.5e-3, abs=bench.RESOLUTION)
    assert after_one == pytest.approx(-4.7e-3, abs=bench.RESOLUTION)
    assert max(model.primes) < bench.WINDOW


def test_threshold_pair_widens_for_a_large_memory():
    model = MemorySlice(1e-3, 2.5e-3)
    after_zero, after_one = bench.threshold_pair(model.decide, 0.0, bench.WINDOW)
    assert after_zero - after_one == pytest.approx(5e-3, abs=2 * bench.RESOLUTION)
    assert max(model.primes) == pytest.approx(bench.WINDOW + bench.PRIME_MARGIN)


def test_result_reads_the_worse_history():
    result = bench.Result(0.108, -3, [0, 1, 1, 0, 1], (0.9e-3, -0.2e-3), (5.6e-3, 4.4e-3), 1e-3)
    values = dict(line.split(" = ") for line in result.lines())
    assert float(values["offset_after_mv"]) == pytest.approx(0.9)
    assert float(values["offset_after_signed_mv"]) == pytest.approx(0.35)
    assert float(values["offset_before_mv"]) == pytest.approx(5.6)
    assert float(values["offset_before_signed_mv"]) == pytest.approx(5.0)
    assert float(values["memory_mv"]) == pytest.approx(0.6)


# schedule

def test_schedule_follows_the_logic():
    for cycle in range(1, 4):
        assert bench.read_time(cycle - 1) < bench.line_time(cycle) < bench.strobe(cycle) - 2e-9
        assert bench.read_time(cycle) - bench.strobe(cycle) == pytest.approx(bench.PERIOD / 2 + bench.EDGE / 2)
    assert bench.strobe(0) == pytest.approx(bench.PERIOD / 2)
    assert bench.PERIOD - bench.PRIME_HOLD >= 4e-9


def test_waveform_keeps_what_ngspice_still_needs():
    wave = bench.Waveform(0.0)
    assert wave.move(1e-9, 1.8)
    assert not wave.move(2e-9, 1.8)
    assert wave.move(6e-9, 0.0)
    assert wave.level == 0.0
    assert wave.pwl(0.5e-9).split() == ["0", "0", "1e-09", "0", "1.05e-09", "1.8", "6e-09", "1.8", "6.05e-09", "0"]
    assert wave.pwl(3e-9).split()[:2] == ["1.05e-09", "1.8"]
    with pytest.raises(ValueError):
        wave.move(2e-9, 1.0)


class FakeSession:
    """ngspice as the bench drives it, with a comparator that decides on the input at each strobe."""

    def __init__(self, vdd, tap, threshold, memory=0.0, step=1e-3):
        self.vdd = vdd
        self.tap = tap
        self.threshold = threshold
        self.memory = memory
        self.step = step
        self.sources = {}
        self.stop = 0.0
        self.decided = {}

    def level(self, name, when):
        points = self.sources[name]
        if when <= points[0][0]:
            return points[0][1]
        for (start, first), (end, second) in zip(points, points[1:]):
            if start <= when <= end:
                return first + (second - first) * (when - start) / (end - start)
        return points[-1][1]

    def decision(self, cycle):
        if cycle not in self.decided:
            when = bench.strobe(cycle)
            bits = "".join(str(int(self.level(f"trim{bit}", when) > self.vdd / 2)) for bit in range(4, -1, -1))
            code = int(bits, 2) - (32 if bits[0] == "1" else 0)
            last = self.decided.get(cycle - 1, 0)
            on_vin = self.level("sel", when) < self.vdd / 2
            level = self.level("vin", when) if on_vin else self.tap
            calibrating = self.level("cal", when) > self.vdd / 2
            limit = self.threshold + self.step * (code - 0.5 * calibrating) + (-self.memory if last else self.memory)
            self.decided[cycle] = int(level > limit)
        return self.decided[cycle]

    def run(self, commands):
        output = []
        for command in commands:
            words = command.split()
            if command.startswith("alter @v"):
                numbers = [float(word) for word in words[4:-1]]
                self.sources[words[1][2:words[1].index("[")]] = list(zip(numbers[::2], numbers[1::2]))
            elif command.startswith("stop when"):
                self.stop = float(words[-1])
            elif command.startswith("meas"):
                cycle = round((float(words[-1].split("=")[1]) - bench.FIRST_RISE) / bench.PERIOD - 0.5)
                for earlier in range(cycle + 1):
                    self.decision(earlier)
                output.append(f"{words[2]} = {self.decided[cycle] * self.vdd}")
        output.append(f"time_last = {self.stop + 5e-12}")
        return "\n".join(output)


def fake_bench(threshold, memory=0.0, vtap=0.108):
    session = FakeSession(1.8, vtap, vtap + threshold, memory)
    slice_bench = bench.SliceBench(session, 1.8, vtap)
    for name, wave in slice_bench.sources.items():
        session.sources[name] = wave.points[:]
    return slice_bench


def test_bench_settles_then_searches_as_the_logic():
    slice_bench = fake_bench(2.6e-3)
    code, decisions = slice_bench.calibrate()
    assert slice_bench.cycle == bench.SETTLE_CYCLES + 5
    assert code == -3
    assert decisions == [0, 1, 1, 0, 1]


def test_bench_reads_each_history():
    slice_bench = fake_bench(-1.3e-3, memory=0.4e-3)
    after_zero, after_one = slice_bench.thresholds(0)
    assert after_zero - 0.108 == pytest.approx(-0.9e-3, abs=bench.RESOLUTION)
    assert after_one - 0.108 == pytest.approx(-1.7e-3, abs=bench.RESOLUTION)
    assert slice_bench.cycle == 2 * slice_bench.trials


def test_bench_measures_step_and_offsets():
    result = bench.measure(fake_bench(4.2e-3, memory=0.3e-3))
    assert result.code == -4
    assert result.step == pytest.approx(1e-3, abs=bench.RESOLUTION)
    assert max(map(abs, result.after)) == pytest.approx(0.5e-3, abs=bench.RESOLUTION)
    assert sum(result.before) / 2 == pytest.approx(4.2e-3, abs=bench.RESOLUTION)


def test_bench_refuses_a_prime_that_decides_otherwise():
    slice_bench = fake_bench(0.0)
    with pytest.raises(NotMonotonic):
        slice_bench.decide(0.108, 0, 0.108 + 10e-3, 0)


def test_bench_names_the_last_read_when_it_fails():
    slice_bench = fake_bench(80e-3)
    with pytest.raises(SliceError, match=r"trim code 0, tap 0.108 V: .*dout 0.00 V at the last falling edge"):
        slice_bench.threshold(0)
