CPU time
========

All times are of one core of this machine (8 cores, 24 GB), with one ngspice thread a run and KLU.
The converter's configuration sets ``set xtrtol=7``; the offset bench unsets it for its search
(doc/notes/integration.md). Each figure names the run that made it: ``signoff sim
signoff/shaflash.toml BENCH --corner CORNER`` of this revision unless the row says otherwise, and the
CI run is ``bash .ci/run`` on a clean clone of this revision. Runs made while other simulations shared
the machine read up to about 1.5 times longer than on a quiet one, so the rows say which they were.

Whole converter
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - CPU per 5 ns clock cycle at tt
     - about 17 s
     - sine at tt: about 43 minutes of CPU for 155 cycles, on a loaded machine
   * - the first cut's figure
     - 10.1 s
     - wake at tt of the first cut, on a quieter machine
   * - budget
     - 6 s
     - not met; listed in ``signoff/pending`` as cpu_per_cycle

The slice now has about 70 device instances against 61, the preamp's resistors and the latch's new
base load and kickback cancellation among them, and the step control takes more points around each
decision. Looser tolerances were not taken: with ``xtrtol`` at 3.5 or 2 the latch's decisions near
threshold still flip (doc/notes/integration.md), and those decisions are what the offset and slice
rows measure.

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
     - about 43 min
     - sine at tt (loaded machine)
   * - ramp
     - 161
     - 4 corners and 250 MS/s at tt
     - see CI below
     -
   * - wake
     - 58
     - 4 corners, and once more at ff_hot for the planted fault
     - about 18 to 20 min
     - wake at ss_cold and ff_hot (loaded machine)
   * - offset (eight slices, bench-driven search)
     - 69
     - 8 samples at 4 corners
     - 5.7 to 6.4 min
     - offset at tt, ``--samples 0``: 342 s of CPU (385 s on a loaded machine); the first cut's ramp
       took 116 cycles
   * - slice (one drawn slice, its own search and a bisection)
     - 51 short transients
     - 8 samples at 2 levels at tt
     - 64 to 105 s
     - slice at four corners, ``--samples 8`` (signoff/comparator.toml)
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

A crash at start-up fails its run and its rows. In this revision's development runs one whole-converter
start-up of about fifteen crashed (wake at ss_hot), and a 1 ns cut of that deck crashed in one start-up
of three with address randomisation and in none of six without. The logic's glue now registers its
d_cosim instance in place 2, which removes the uninitialised reads that valgrind found (seven start-ups
of the same cut deck out of seven with randomisation on), and sign-off runs ngspice without address
randomisation as well (doc/notes/integration.md).

CI
--

The CI run's figures are filled in below from its log.
