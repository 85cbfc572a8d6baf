CPU time and memory
===================

All times are of one core of this machine (8 cores, 24.7 GB), with one ngspice thread a run and KLU.
The converter's configuration sets ``set xtrtol=7``; the sine, ramp and wake decks unset it for the
wake-up and calibration, and the offset and standby decks for the whole run
(doc/notes/integration.md). Each figure names its run: ``signoff sim signoff/shaflash.toml BENCH
--corner CORNER`` unless the row says otherwise. Runs made while other simulations shared the machine
read longer than on a quiet one, and a whole-converter run slows most beside other whole-converter
runs: the sine at tt took 27 minutes beside two to five other runs and 48 minutes of wall time in
the CI run of 07f8bbd beside seven.

Whole converter
---------------

The profile comes from the sine deck cut to a 200 ns transient at tt (40 cycles: 17.7 of wake-up and
calibration at full truncation control, then 22.3 converting at xtrtol=7), run through a scratch copy of
the configuration with ``rusage`` at valid and at the end, on the design of b8c6779, with the 1-minute
load of the machine at 2.4 to 6.8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - before the transient
     - 31.2 s: subcircuit and parameter expansion 30.7 s, netlist loading 0.4 s; 711,766 expanded
       lines and 24,462 equations. A 1 ns wake deck on a quieter machine took 35.6 s in all,
       with 3.68 GB of program size (build of ecad830 with the ammeters). The 97 s of earlier records
       came from runs beside five or more others.
   * - operating point
     - 22.6 s, about 1,430 iterations
   * - transient
     - 503.5 s: device load 368.6 s (73%), factor 57.3 s, solve 14.1 s, truncation 10.1 s
   * - calibration (full truncation control)
     - 17.0 s a cycle: 178 accepted and 55 rejected points a cycle, 4.78 iterations an accepted point
   * - conversion (xtrtol=7)
     - 9.1 s a cycle: 99 accepted and 18 rejected points a cycle, 5.14 iterations an accepted point
   * - device load per Newton iteration
     - 13 to 15 ms
   * - peak memory (VmHWM)
     - 3.23 GB
   * - budget
     - 6 s a cycle; not met, listed in ``signoff/pending`` as cpu_per_cycle

In a conversion cycle about 14 points follow the clock source's two edges (each corner of the pulse is
a breakpoint after which ngspice restarts from a tenth of the step), 31 the 0.9 ns after the rising
edge, where the 63 latches regenerate and the codes leave, 20 the latch reset after the falling edge,
and 34 the quiet stretches, 27 of them on the 100 ps cap that ngspice takes from the print step. The
adc bridges and d_cosim do not cut the analog step; each dac bridge posts a breakpoint at its input's
change and at the end of its 50 ps edge, about 3.4 small steps a cycle. Most rejections are truncation
rejections, and a quiet point takes about 2.4 iterations, so the latch edges, at about 6.5 iterations a
point, carry most of the cost.

ngspice options
---------------

Each option was tried on the same cut deck at tt, and its 63 trims after calibration and its 21 codes
were compared with the reference. With mismatch off every slice takes the same decisions, so the
options that held there were tried again with mismatch seeds 1 and 2.

.. list-table::
   :header-rows: 1

   * - Change
     - Transient CPU
     - Accepted / rejected points
     - Iterations
     - Trims and codes
   * - none (reference)
     - 503.5 s
     - 5,360 / 1,380
     - 26,424
     - every trim 0, 21 codes
   * - ``.option convabsstep=10``
     - 506.5 s
     - 5,370 / 1,410
     - 26,069
     - the same
   * - 1 ns maximum step (``.tran 100p 200n 0 1n``)
     - 465.1 s
     - 4,661 / 1,363
     - 24,515
     - the same with mismatch off; with seed 1, 3 of 63 trims one step up
   * - ``set xtrtol=3`` during calibration
     - 451.8 s
     - 4,495 / 1,019
     - 23,401
     - the same with mismatch off; 5 of 63 trims (seed 1) and 9 of 63 (seed 2) one step off
   * - earlier: ``bypass=1`` against none
     - 646 s against 792 s
     - 3,932 / 727 against 3,941 / 741
     - 22,117 against 21,620
     - the same at tt; bypass stays off in the offset and bias decks, where it moved a threshold
       by 0.13 mV and a settled tail by 0.3%
   * - earlier: ``reltol=2e-3`` with looser abstol and vntol
     - 754 s
     - 3,298 / 409
     - 17,296
     - every trim 8 instead of 0
   * - earlier: ``method=gear``
     - 1,125 s
     - 5,237 / 1,328
     - 26,610
     - the same

None is taken: each of the two that save CPU moves trims with mismatch. The cost lies in the Newton
iterations at the latch edges, so it comes down only with the circuit (fewer devices a slice) or
with shorter benches.

Benches
-------

CPU is user and system time of the ngspice process, and peak memory its VmHWM, read from /proc while
it ran, or the run's wall time where the row says so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - Runs in CI
     - CPU a run
     - Peak memory
     - Run
   * - sine
     - 155
     - tt
     - 27 min of wall time (machine shared with two to five runs)
     - 3.2 GB
     - sine at tt, design of b8c6779 with a 1.2 mW stand-in; 48 min in the CI run of 07f8bbd
   * - ramp
     - 161
     - 4 corners and 250 MS/s at tt
     - 44 to 49 min of wall time in CI
     - 3.2 GB
     - CI run of 07f8bbd
   * - wake
     - 40 (20 after valid)
     - 4 corners
     - 503 to 536 s (58 cycles before: 11.7 min of wall time)
     - 3.19 GB
     - wake at each corner, revision 316ff8a; before: wake at tt of ecad830 with the ammeters
   * - standby
     - 6 (30 ns)
     - ff_hot, and again for the planted circuit fault
     - 60 to 67 s
     - 3.19 GB
     - standby at ff_hot, with and without the fault's patch
   * - offset (eight slices)
     - 38 to 39 (69 before)
     - 8 samples at 4 corners
     - 118 to 183 s (150 to 251 s before)
     - 0.62 GB
     - offset at tt with ``--samples 0``, and samples 1 and 2 at ss_cold, ss_hot and ff_hot, old and
       new decks
   * - flow (stock OpenROAD flow on two threads)
     -
     - once
     - 16 min of wall time, 29 min of CPU
     - about 1 GB
     - ``signoff sim signoff/shaflash.toml flow`` from an empty build/flow
   * - slice (the extracted slice alone)
     - 147 a tap level
     - 8 samples at 2 levels at tt (comparator.toml)
     - 100 to 106 s
     - 0.1 GB
     - ``signoff sim signoff/comparator.toml slice --corner tt --samples 2`` of b8c6779
   * - tap_lag, bias, reset, preamp
     -
     - 4 corners each
     - 72 s, 31 s, 14 s, under 5 s
     - under 0.6 GB
     - earlier revisions
   * - headroom (preamp DC sweeps)
     -
     - 3 corners, in ``make test``
     - 1.6 s in all
     -
     - ``make headroom``

Schedule
--------

``make test`` starts both configurations at once. The converter's runs on six jobs, so at most six
whole-converter runs of 3.2 GB stand at once (19.4 GB) whatever their times, and the slice's
configuration takes the other two cores. A whole-converter run would have to come within 2.7 GB for
eight to fit, and the kit's continuous models hold about 770 kB a MOS instance, so that needs fewer
than about 3,500 MOS instances against the 4,500 of today.

Sign-off starts the runs in the order of the rows: the sine and the five ramps fill the six jobs for
their 45 minutes, then the 32 offset runs, the flow and the four wake runs and the standby run share
them, and the planted circuit fault reruns only the standby bench at ff_hot. The slice's configuration
runs its 16 slice runs and its layout fault on the other two cores and then leaves them idle.

CI
--

The CI run of a954916 took 76 minutes (09:39 to 10:55) on a clean clone with an empty HOME: the
converter's spec 4,424 s and its planted fault 68 s (the standby bench at ff_hot) with six jobs, and
the slice's configuration beside them with two (its spec 865 s). Six whole-converter runs of 3.28 GB
stood at once with about 4 GB of memory left. The sine and the ramps at ff_hot, ss_hot and 250 MS/s
had ended 36 minutes in, when the first offset runs started, and the ramps at tt and ss_cold by 45 minutes in; the 32 offset runs
followed, then the flow on two threads beside the four wake runs
and the standby run. The converter's configuration ended SIGNOFF FAIL on one row not then listed,
offset_after_cal, whose bench gave no value in two of its 32 runs; that row is now in
``signoff/pending``, and the slice's configuration ended SIGNOFF PASS.

The first CI run of this session, on b6eba40, was stopped after 14 minutes: its decks stopped on valid
low at the first time point and then deleted that stop, which emptied the save list, so every
whole-converter run held 4.0 GB and grew by about 20 MB a minute, and the kernel's out-of-memory killer
ended the ramp at ss_hot (doc/notes/integration.md).

The CI run of 07f8bbd took 6,764 s (113 minutes): the converter's spec 5,518 s and its planted fault
1,176 s (a whole wake run at ff_hot) with six jobs, and the slice's configuration 1,443 s beside them
with two. The budget is 45 minutes and the hard limit 120.

ngspice crashes
---------------

The CI runs of fbb427c, 942e517, ceacda0 and b31f9db each lost runs to faults at ngspice's start-up.
Every fault came from one buffer overflow in ngspice's parser of XSPICE instance lines, set off by the
logic's single d_cosim instance of 390 ports (doc/notes/integration.md). The logic runs as two
instances of at most 235 tokens since 07f8bbd, and no CI run has lost a run since.
