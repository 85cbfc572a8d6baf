CPU time
========

All times are of one core of this machine (8 cores, 24 GB), with one ngspice thread a run and KLU.
The converter's configuration sets ``set xtrtol=7``; the offset bench unsets it for its search
(doc/notes/integration.md). Each figure names the run that made it: ``signoff sim
signoff/shaflash.toml BENCH --corner CORNER`` of this revision unless the row says otherwise, and the
CI run is ``bash .ci/run`` on a clean clone of commit c351264. Runs made while other simulations shared
the machine read up to about 1.5 times longer than on a quiet one, so the rows say which they were.

Whole converter
---------------

The figures come from the sine deck cut to a 200 ns transient at tt (40 cycles: wake-up, calibration
and 21 conversions), run by hand with ``rusage all`` in build/work (not kept) while four to six other
runs shared the machine, so the times compare roughly and the iteration counts exactly. A run spends about 97 s reading the deck and expanding the kit's device subcircuits before its
transient (69 s of it in subcircuit and parameter expansion), and holds 3.3 GB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - CPU per 5 ns clock cycle at tt, with device bypass
     - 16.1 s
     - the cut sine deck with ``bypass=1``: 646 s of transient for 40 cycles
   * - the same without device bypass
     - 19.8 s
     - the cut sine deck as configured before: 792 s
   * - the first cut's figure
     - 10.1 s
     - wake at tt of the first cut, on a quieter machine
   * - budget
     - 6 s
     - not met; listed in ``signoff/pending`` as cpu_per_cycle

Three quarters of the transient's time is device evaluation (613 of 792 s), at about 28 ms for each
Newton iteration of the whole converter, and there are 5.5 iterations for each accepted time point and
about 100 time points a cycle. The slice has 68 device instances, and 63 slices hold all but about 200 of
the converter's devices.

ngspice options
---------------

Each option was added to ``klu`` with ``xtrtol=7`` in the same cut deck, and each run's 63 trims after
calibration and its 21 codes were compared with the first row's.

.. list-table::
   :header-rows: 1

   * - Options
     - Transient CPU
     - Newton iterations
     - Time points accepted / rejected
     - Trims and codes
   * - none (as configured before)
     - 792 s
     - 21,620
     - 3,941 / 741
     - reference: every trim 0 (mismatch off)
   * - ``bypass=1``
     - 646 s
     - 22,117
     - 3,932 / 727
     - the same
   * - ``abstol=1e-10 vntol=5e-6``
     - 909 s
     - 21,269
     - 3,927 / 743
     - the same
   * - ``reltol=2e-3 abstol=1e-10 vntol=5e-6``
     - 754 s
     - 17,296
     - 3,298 / 409
     - every trim 8 instead of 0, and 11 of the 21 codes one lower
   * - ``method=gear``
     - 1,125 s
     - 26,610
     - 5,237 / 1,328
     - the same

Device bypass lets ngspice skip a device whose terminal voltages moved less than its tolerances since
the last evaluation. It cuts the load time by a quarter for the same iterations and points, and it is
set for the converter's benches except the offset and bias benches, which turn it off with a
``.option bypass=0`` card, because it moved a threshold by 0.13 mV and a settled tail by 0.3%. The looser tolerances break the calibration's decisions,
and gear integration takes more steps. The offset bench at tt with mismatch off, run with and without
bypass at the same time (``signoff sim`` with the configuration's options edited in a copy), gives
thresholds within 0.13 mV of each other (0.64 to 0.73 mV with bypass, 0.67 to 0.76 mV without), the
same trims and the same preamp gains within 0.4%, in 377 s against 438 s.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - Runs in CI
     - CPU a run
     - Run
   * - sine
     - 155
     - tt
     - 43 to 48 min
     - sine at tt (loaded machine); 48 min of wall time in CI
   * - ramp
     - 161
     - 4 corners and 250 MS/s at tt
     - 45 min at tt (2,708 s of CPU) with the conversion at xtrtol=4 around each rising edge,
       15% more timepoints in conversion than at xtrtol=7 throughout; 49 min before that
     - ramp at tt with the window (45 min of wall time, two to four other runs on the machine);
       before: ramp at tt with bypass (2,918 s of wall time, loaded machine)
   * - wake
     - 58
     - 4 corners, and once more at ff_hot for the planted fault
     - 17 min at tt with bypass and the calibration at full truncation control; 16 to 18 min before
     - wake at tt (1,015 s of wall time, two runs at once); before: CI of c351264
   * - offset (eight slices, bench-driven search)
     - 69
     - 8 samples at 4 corners
     - 5.4 to 7.7 min with bypass; 8.4 to 12.1 min without, on a machine carrying nine runs on
       eight cores
     - CI of 942e517 (wall time of each run); without bypass: offset at tt, ss_hot and ff_hot, 8
       samples each, sim of 1576e10; offset at tt, ``--samples 0``: 342 s of CPU with bypass, 438 s
       without. The first cut's ramp took 116 cycles
   * - slice (one drawn slice, its settle cycles, search and thresholds in one transient)
     - 147 a tap level
     - 8 samples at 2 levels at tt
     - 150 to 195 s
     - slice at tt, 8 samples (two at once); the slice's configuration took 24 minutes in the CI
       run of fbb427c
   * - tap_lag (.ac of the string and 63 slices)
     -
     - 4 corners
     - 72 s
     - tap_lag at tt (quiet machine)
   * - bias (63 preamps on vbp)
     -
     - 4 corners
     - 31 s
     - bias at tt
   * - reset (clock driver alone)
     - 32
     - 4 corners
     - 14 s
     - reset at tt
   * - preamp (.ac at nine levels)
     -
     - 4 corners
     - under 5 s
     - preamp at tt
   * - headroom (preamp DC sweeps)
     -
     - 3 corners, in ``make test``
     - 1.6 s in all
     - ``make headroom``

ngspice crashes
---------------

A crash fails its run and its rows. The CI runs of fbb427c and 942e517 lost the ramp at ff_hot and,
in fbb427c, all eight offset runs at tt; that of ceacda0 lost two ramp runs, and that of b31f9db the
ramp at ff_hot and the wake at ss_cold. Every fault came from one buffer overflow in ngspice's parser
of XSPICE instance lines, set off by the logic's single d_cosim instance of 390 ports
(doc/notes/integration.md). The logic now runs as two instances of at most 235 tokens, and the decks
that faulted in CI start cleanly with it. The CI run of 07f8bbd, the first with the split logic, lost no run.

CI
--

The CI run of 07f8bbd took 6,764 s (113 minutes) on a clean clone with an empty HOME: the converter's
spec 5,518 s and its planted fault 1,176 s with six jobs, and the slice's configuration 1,443 s beside
them with two. It is the first with the logic as two d_cosim instances, and every ngspice run in it gave
its figures. Its ramp runs convert at xtrtol=4 around each rising edge and took 44 to 49 minutes. The
full-control ramp segment at ff_hot (doc/notes/integration.md) ran beside 30 minutes of it and a
second segment beside its last 10 minutes, on the cores that the slice's configuration had left.

The CI run of ceacda0 took 6,356 s (106 minutes): the converter's spec 5,042 s and its planted fault
1,246 s with six jobs, and the slice's configuration 1,536 s beside it with two. The CI run of b31f9db,
the first with the offset bench evaluating every device, took 120 minutes from 19:40 to 21:40 on a
clean clone with an empty HOME: the converter's spec 6,168 s and its planted fault 977 s, the slice's
configuration 1,869 s beside them. The machine also carried about 35 CPU-minutes of other runs during
it (two ngspice runs repeated by hand and an .ac of the extracted slice), so the clean figure lies
somewhat lower, but CI now stands at its hard limit of 120 minutes and the CPU must come down before
anything is added to it. The CI run of 43a2c46, whose changes after b31f9db were text only, passed in
6,383 s (106 minutes); its log was not kept, so which runs it lost, if any, is not known.

Earlier, ``bash .ci/run`` on a clean clone of c351264, with an empty HOME, took 99 minutes of wall time and 594 CPU-minutes,
of which the converter's sign-off took 5,845 s with six jobs and the slice's configuration ran beside it
with two (13 minutes). The machine also carried about 40 CPU-minutes of the crossed-corner runs and a
valgrind run during that time. The 45-minute budget is not met, and ci_time stays in
``signoff/pending``. The hard limit is 120 minutes, so the margin is thin: the six ramp and sine runs
take the first 50 minutes together, and the 32 offset runs, the four wake runs and the planted fault's
wake run fill the rest.

One run crashed in that CI run: the planted fault's wake run at ff_hot stopped at start-up, so the fault
was not caught there. Rerun on its own on the next revision (``signoff run signoff/shaflash.toml --only
faults`` on a clean clone), the fault's run started and read pd_ua = 78.9 uA at ff_hot against 10.4 uA for the design as drawn in
the CI run, over the 20 uA limit; sign-off's own comparison with a clean copy was stopped unfinished, as
it reruns every row.
