"""Offset of one comparator slice before and after its own trim search (signoff/comparator.toml)."""

import argparse
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

BITS = 5
CODE_MIN, CODE_MAX = -(1 << (BITS - 1)), (1 << (BITS - 1)) - 1

# the rows' two tap levels, used when signoff sets none
TAP_LEVELS = (0.108, 0.604)

# Clock as on the converter's bench. The transient runs without a break from one operating
# point, so the latch and the preamp carry the last cycle into the next as in the converter.
PERIOD = 5e-9
EDGE = 50e-12
FIRST_RISE = PERIOD / 2
SOURCE_OHMS = 50

# The logic reads dout at the falling edge and moves its lines 300 ps later, its
# co-simulation's clock-to-output delay.
READ_DELAY = EDGE / 2
LINE_DELAY = 0.3e-9

# Each trial's input is held until the falling edge that reads its decision, since a decision
# near threshold is still open a nanosecond after the strobe. The input then moves with the
# lines to the level of the cycle before the next trial, and on to the trial's own level 1 ns
# after that cycle's strobe, which leaves 4 ns for the preamp to settle.
PRIME_HOLD = 1e-9

# the logic's N_SETTLE falling edges on the tap before its search
SETTLE_CYCLES = 6

WINDOW = 60e-3
RESOLUTION = 0.05e-3
MONOTONIC_MARGIN = 0.2e-3
STEP_WINDOW = 20e-3

# The previous decision moves the threshold, so each trial follows a cycle whose input, a
# margin beyond the nearest level known to give that decision, fixes it. The search after a 1
# starts in a narrow window around the threshold after a 0.
PRIME_MARGIN = 10e-3
MEMORY_WINDOW = 3e-3

# The step is held to 10 ps over the whole transient. Where ngspice's own step control lands
# on the regeneration moves the threshold, and at 100 ps it came out 0.2 mV off.
MAX_STEP = 10e-12
TRIAL_SECONDS = 300
# the transient's nominal end, far beyond the few hundred cycles that a tap level takes
MAX_CYCLES = 1000

LINES = ("sel", "selb", "cal", "trim4", "trim3", "trim2", "trim1", "trim0")


class SliceError(RuntimeError):
    """The slice gives no threshold."""


class SpiceError(SliceError):
    """ngspice failed, or its output lacks a value asked for."""


class NotMonotonic(SliceError):
    """The decision does not rise once with the input."""


# trim code and search

def trim_lines(code):
    """Levels (0 or 1) of trim4..trim0 for a signed code t, which the lines carry as two's complement."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    bits = code & ((1 << BITS) - 1)
    return tuple((bits >> bit) & 1 for bit in range(BITS - 1, -1, -1))


def search_trim(decide):
    """The logic's five-step search, MSB first, on u = t + 16.

    decide(before, trial) evaluates the slice with the code trial after a cycle at the code
    before, and gives 1 when the threshold lies below the tap. A 1 keeps the trial bit, since a
    larger u raises the threshold. Returns the final code t and the five decisions.
    """
    offset = 1 << (BITS - 1)
    code = offset
    before = code
    decisions = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        dout = decide(before - offset, trial - offset)
        if dout not in (0, 1):
            raise SliceError(f"decision {dout!r} is not 0 or 1")
        decisions.append(dout)
        code = trial if dout else trial & ~(1 << bit)
        before = trial
    return code - offset, decisions


# threshold

def bisect(decide, low, high, resolution=RESOLUTION):
    """Input level at which decide(level) turns from 0 to 1, between low and high."""
    if decide(low) != 0 or decide(high) != 1:
        raise SliceError(f"the decision does not go from 0 to 1 between {low * 1e3:.3f} and {high * 1e3:.3f} mV")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def check_monotonic(decide, level, margin=MONOTONIC_MARGIN):
    below, above = decide(level - margin), decide(level + margin)
    if (below, above) != (0, 1):
        raise NotMonotonic(f"decisions {below} and {above} at {margin * 1e3:.2f} mV below and above "
                           f"the threshold {level * 1e3:.3f} mV, where 0 and 1 were expected")


def threshold(decide, center, window, resolution=RESOLUTION):
    level = bisect(decide, center - window, center + window, resolution)
    check_monotonic(decide, level)
    return level


class Primed:
    """decide(level) for a search with the slice's previous decision held at previous.

    decide(level, previous, prime) gives the decision on level after a cycle on prime, which
    must itself decide previous. The prime sits a margin beyond the nearest level that has
    given previous, so the step into a trial stays small once the search closes in.
    """

    def __init__(self, decide, previous, low, high, margin=PRIME_MARGIN):
        self.decide = decide
        self.previous = previous
        self.margin = margin
        self.zero, self.one = low, high

    def prime(self):
        return self.one + self.margin if self.previous else self.zero - self.margin

    def __call__(self, level):
        decision = self.decide(level, self.previous, self.prime())
        if decision:
            self.one = min(self.one, level)
        else:
            self.zero = max(self.zero, level)
        return decision


def threshold_after(decide, previous, center, window, resolution=RESOLUTION):
    """Threshold with the slice's previous decision held at previous."""
    return threshold(Primed(decide, previous, center - window, center + window), center, window, resolution)


def threshold_pair(decide, center, window, resolution=RESOLUTION):
    """Thresholds after a 0 and after a 1."""
    after_zero = threshold_after(decide, 0, center, window, resolution)
    try:
        after_one = threshold_after(decide, 1, after_zero, MEMORY_WINDOW, resolution)
    except SpiceError:
        raise
    except SliceError:
        after_one = threshold_after(decide, 1, center, window, resolution)
    return after_zero, after_one


def neighbour_code(code):
    """The code next to the final one whose threshold gives the trim step."""
    return code + 1 if code < CODE_MAX else code - 1


# ngspice output

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed!|abort|too small|not available|singular|no such|iteration limit", re.IGNORECASE)


def parse_values(text, names):
    """{name: float} for every name in names, from the 'name = value' lines of ngspice's output."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line) and "->" not in line]
    if trouble:
        raise SpiceError("ngspice: " + " | ".join(trouble[:6]))
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"ngspice printed {match.group(1)} as {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"ngspice gave no value for {', '.join(missing)}")
    bad = [name for name, value in values.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise SpiceError(f"ngspice gave no finite value for {', '.join(bad)}")
    return values


class Ngspice:
    """An ngspice session in pipe mode, fed commands and read up to a marker after each batch."""

    def __init__(self, folder, log, program=("ngspice", "-p"), timeout=TRIAL_SECONDS):
        self.timeout = timeout
        self.count = 0
        self.log = open(log, "w")
        self.process = subprocess.Popen(list(program), cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Sends the commands and returns what ngspice printed in answer."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice has stopped (exit {self.process.poll()})") from None
        output = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.01))
            except queue.Empty:
                raise SpiceError(f"ngspice gave no answer within {self.timeout} s") from None
            if line is None:
                tail = " | ".join(text.strip() for text in output[-6:])
                raise SpiceError(f"ngspice stopped (exit {self.process.wait()}): {tail}")
            self.log.write(line)
            if line.strip() == marker:
                return "".join(output)
            output.append(line)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


# clock and schedule

def strobe(cycle):
    """Rising clock edge of a cycle, counted from 0."""
    return FIRST_RISE + cycle * PERIOD


def read_time(cycle):
    """Middle of the falling edge that ends the cycle, where the logic registers dout."""
    return strobe(cycle) + PERIOD / 2 + READ_DELAY


def line_time(cycle):
    """Where the lines for a cycle move, after the falling edge that ends the cycle before."""
    return strobe(cycle) - PERIOD / 2 + LINE_DELAY


class Waveform:
    """A source's piecewise-linear level, extended as the bench schedules moves."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, when, level):
        """Moves to level over one edge from when, which must lie after every earlier move."""
        if level == self.level:
            return False
        if when < self.points[-1][0]:
            raise ValueError(f"a move at {when:.4g} s comes before one at {self.points[-1][0]:.4g} s")
        self.points += [(when, self.level), (when + EDGE, level)]
        return True

    def pwl(self, now):
        """The points from the last one at or before now, which is all that ngspice still needs."""
        first = max((index for index, (when, _) in enumerate(self.points) if when <= now), default=0)
        return " ".join(f"{when:.12g} {level:.9g}" for when, level in self.points[first:])


# the slice in ngspice

@dataclass(frozen=True)
class Lines:
    code: int = 0
    cal: int = 0
    sel: int = 0

    def levels(self):
        return dict(zip(LINES, (self.sel, 1 - self.sel, self.cal) + trim_lines(self.code)))


# lines as the logic's reset leaves them: both inputs on the tap, trims at zero
RESET = Lines(sel=1)

DECK = """\
shaflash slice: one comparator slice, its lines driven by the testbench
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vground vss 0 0

* vbp from a diode as the bias block's (W=66 L=0.5 at 80 uA), fed by an NMOS mirror
iref vdd ref 20u
xref ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vbp ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=0.5 ad=19.14 as=19.14 pd=132.58 ps=132.58
* gates of the other 62 tails on vbp in the converter
cvbp vbp vdd 12p

* clock, 200 MHz with 50 ps edges
vclk clk_source 0 pulse(0 {{vdd}} {first_rise} {edge} {edge} {high} {period})
rclk clk_source clk {ohms}

vtap tap 0 {vtap}
vvin vin_source 0 pwl(0 {vtap} 1 {vtap})
rvin vin_source vin {ohms}

viso iso_source 0 0
riso iso_source iso {ohms}
{lines}
xdut vin tap sel selb clk trim4 trim3 trim2 trim1 trim0 cal iso vbp dout vdd vss comparator

* logic input: a flip-flop's D pin (inv_1 sizes) and its wire
xloadn dout_b dout vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp dout_b dout vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire dout vss 10f

.option noinit
.end
"""

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
set noaskquit
"""


class SliceBench:
    """The slice on its tap in one transient, clocked without a break and driven cycle by cycle."""

    def __init__(self, session, vdd, vtap, max_step=MAX_STEP):
        self.session = session
        self.vdd = vdd
        self.vtap = vtap
        self.max_step = max_step
        self.cycle = 0
        self.lines = RESET
        self.sources = {name: Waveform(level * vdd) for name, level in RESET.levels().items()}
        self.sources["vin"] = Waveform(vtap)
        self.changed = set()
        self.running = False
        self.trials = 0
        self.undecided = 0
        self.last_read = None

    @staticmethod
    def deck(header, netlist, vdd, vtap):
        lines = "".join(f"v{name} {name}_source 0 pwl(0 {level * vdd:g} 1 {level * vdd:g})\n"
                        f"r{name} {name}_source {name} {SOURCE_OHMS}\n"
                        for name, level in RESET.levels().items())
        return DECK.format(header=header, netlist=netlist, vtap=f"{vtap:.6g}", ohms=SOURCE_OHMS,
                           period=f"{PERIOD:g}", first_rise=f"{FIRST_RISE:g}", edge=f"{EDGE:g}",
                           high=f"{PERIOD / 2 - EDGE:g}", lines=lines)

    def load(self, deck):
        text = self.session.run([f"source {deck}", "save dout", "echo loaded = 1"])
        parse_values(text, ["loaded"])

    def _move(self, name, when, level):
        if self.sources[name].move(when, level):
            self.changed.add(name)

    def _run(self, lines, count):
        """Runs count cycles with the lines moved before the first, and returns their decisions."""
        first = self.cycle
        if lines != self.lines:
            for name, level in lines.levels().items():
                self._move(name, line_time(first), level * self.vdd)
            self.lines = lines
        last = first + count - 1

        now = read_time(first - 1) if first else 0.0
        commands = [f"alter @v{name}[pwl] = [ {self.sources[name].pwl(now)} ]" for name in sorted(self.changed)]
        self.changed.clear()
        if self.running:
            commands += ["delete all", f"stop when time > {read_time(last):.12g}", "resume"]
        else:
            commands += [f"stop when time > {read_time(last):.12g}",
                         f"tran {self.max_step:g} {MAX_CYCLES * PERIOD:g} 0 {self.max_step:g}"]
            self.running = True
        names = [f"dout{cycle}" for cycle in range(first, last + 1)]
        commands += [f"meas tran {name} find v(dout) at={read_time(cycle):.12g}"
                     for name, cycle in zip(names, range(first, last + 1))]
        commands += ["let time_last = time[length(time) - 1]", "print " + " ".join(names + ["time_last"])]
        values = parse_values(self.session.run(commands), names + ["time_last"])
        if values["time_last"] < read_time(last):
            raise SpiceError(f"the transient stopped at {values['time_last']:.4g} s")
        self.cycle = last + 1

        decisions = []
        for name in names:
            level = values[name] / self.vdd
            if abs(level - 0.5) < 0.05 / self.vdd:
                self.undecided += 1
            decisions.append(int(level > 0.5))
        self.last_read = values[names[-1]]
        return decisions

    def step(self, lines):
        """One cycle with the lines moved before it."""
        return self._run(lines, 1)[0]

    def decide(self, level, previous, prime, code):
        """dout on level with the trim code in and the input on vin, after a cycle on prime that decides previous."""
        first = self.cycle
        self._move("vin", line_time(first), prime)
        self._move("vin", strobe(first) + PRIME_HOLD, level)
        decisions = self._run(Lines(code, cal=0, sel=0), 2)
        self.trials += 1
        if decisions[0] != previous:
            raise NotMonotonic(f"the cycle on {(prime - self.vtap) * 1e3:.3f} mV decided {decisions[0]}, "
                               f"where {previous} was expected")
        return decisions[1]

    # calibration, as the logic runs it: both inputs on the tap, half-unit cell in
    def calibrate(self):
        for cycle in range(SETTLE_CYCLES):
            self.step(Lines(0, cal=int(cycle > 0), sel=1))

        def decide(before, trial):
            if before != self.lines.code:
                raise SliceError(f"the search's previous code {before} is not the code {self.lines.code} in")
            self.trials += 1
            return self.step(Lines(trial, cal=1, sel=1))
        return search_trim(decide)

    def threshold(self, code, previous=0, center=None, window=WINDOW, resolution=RESOLUTION):
        """Input level at which the decision changes after a decision previous, with the trim code in."""
        center = self.vtap if center is None else center
        try:
            return threshold_after(lambda level, last, prime: self.decide(level, last, prime, code),
                                   previous, center, window, resolution)
        except SliceError as error:
            raise self._located(error, code) from None

    def thresholds(self, code, center=None, window=WINDOW, resolution=RESOLUTION):
        """Thresholds after a 0 and after a 1, with the trim code in."""
        center = self.vtap if center is None else center
        try:
            return threshold_pair(lambda level, last, prime: self.decide(level, last, prime, code),
                                  center, window, resolution)
        except SliceError as error:
            raise self._located(error, code) from None

    def _located(self, error, code):
        read = "" if self.last_read is None else f" (dout {self.last_read:.2f} V at the last falling edge)"
        return type(error)(f"trim code {code}, tap {self.vtap:g} V: {error}{read}")


@dataclass
class Result:
    vtap: float
    code: int
    decisions: list
    after: tuple
    before: tuple
    step: float
    trials: int = 0
    undecided: int = 0
    cycles: int = 0

    def lines(self):
        after_middle, before_middle = sum(self.after) / 2, sum(self.before) / 2
        memory = max((self.after[0] - self.after[1]) / 2, (self.before[0] - self.before[1]) / 2, key=abs)
        return [
            f"offset_after_mv = {max(map(abs, self.after)) * 1e3:.4f}",
            f"offset_before_mv = {max(map(abs, self.before)) * 1e3:.4f}",
            f"offset_after_signed_mv = {after_middle * 1e3:.4f}",
            f"offset_before_signed_mv = {before_middle * 1e3:.4f}",
            f"memory_mv = {memory * 1e3:.4f}",
            f"trim_code = {self.code}",
            f"step_mv = {self.step * 1e3:.4f}",
        ]


def measure(bench, resolution=RESOLUTION):
    code, decisions = bench.calibrate()
    after = bench.thresholds(code, resolution=resolution)
    before = after if code == 0 else bench.thresholds(0, resolution=resolution)
    neighbour = neighbour_code(code)
    if neighbour == 0:
        beside = before[0]
    else:
        beside = bench.threshold(neighbour, center=after[0], window=STEP_WINDOW, resolution=resolution)
    step = (beside - after[0]) / (neighbour - code)
    return Result(bench.vtap, code, decisions, tuple(level - bench.vtap for level in after),
                  tuple(level - bench.vtap for level in before), step, bench.trials, bench.undecided, bench.cycle)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SliceError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest transient step, s")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="bisection's final width, V")
    arguments = parser.parse_args(argv)

    started = time.process_time()
    session = None
    try:
        header, netlist = environment("HEADER"), environment("NETLIST")
        folder = Path(environment("DIR"))
        vdd = float(environment("VDD"))
        tap = os.environ.get("SIGNOFF_VTAP")
        levels = [float(tap)] if tap else list(TAP_LEVELS)

        (folder / ".spiceinit").write_text(SPICEINIT)
        results = []
        for vtap in levels:
            deck = folder / f"slice_{vtap:g}.sp"
            deck.write_text(SliceBench.deck(header, netlist, vdd, vtap))
            session = Ngspice(folder, folder / f"slice_{vtap:g}.log")
            bench = SliceBench(session, vdd, vtap, arguments.max_step)
            bench.load(deck.name)
            results.append(measure(bench, arguments.resolution))
            session.close()
            session = None
    except SliceError as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    for result in results:
        print(f"tap {result.vtap:g} V: code {result.code}, decisions {''.join(map(str, result.decisions))}, "
              f"{result.trials} trials in {result.cycles} cycles, {result.undecided} undecided")
        print("\n".join(result.lines()))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
