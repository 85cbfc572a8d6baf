CPU time
========

All times are of one core of this machine (8 cores, 24 GB), with one ngspice thread a run, KLU, and
``set xtrtol=7`` in the sign-off configuration. Each figure names the run that made it; the runs are
``signoff sim signoff/shaflash.toml BENCH --corner CORNER`` of this revision unless the row says
otherwise. A whole-converter run holds about 3.3 GB, which is why ``make test`` runs sign-off with six
jobs at a time.

Whole converter
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - CPU per 5 ns clock cycle at tt
     - 10.1 s
     - wake at tt: 10 min 4 s for 58.3 cycles, less about 15 s of set-up
   * - the same before ``xtrtol``
     - 16.3 s
     - the first wake run at tt (ngspice cut trtol to 1 for the XSPICE bridges)
   * - budget
     - 6 s
     - not met; listed in ``signoff/pending`` as cpu_per_cycle

The levers used are KLU, saving only the nodes that the post-processing reads, a 100 ps print step,
and putting back ngspice's usual truncation tolerance that the XSPICE bridges had cut. The circuit is
unchanged by any of them; the wake figures at tt moved by less than 0.1% with ``xtrtol``.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - Runs in CI
     - CPU a run
     - Run
   * - wake
     - 58
     - 4 corners
     - 8.7 to 10.1 min
     - wake at tt, ss_cold, ss_hot and ff_hot
   * - ramp
     - 161
     - 4 corners and 250 MS/s at tt
     - 23.5 min
     - ramp at tt (two runs, 47 min 7 s in all)
   * - sine
     - 155
     - tt
     - 24.1 min
     - sine at tt
   * - offset (eight slices)
     - 116
     - 8 samples at 4 corners
     - 2.3 min
     - offset at all four corners, 32 runs in 73 min 10 s
   * - reset (clock driver alone)
     - 32
     - 4 corners
     - under 1 min
     - reset at tt
   * - headroom (preamp DC sweeps)
     - 
     - 3 corners, in ``make test``
     - about 15 s in all
     - ``make headroom``

CI
--

``bash .ci/run`` on a clean clone of this revision, with an empty HOME, took 3,858 s (64 min) of wall
time and 225 CPU-minutes, of which the sign-off run's spec check took 3,834 s. That run used five
sign-off jobs rather than ``make test``'s six, because a development run shared the machine for its
first quarter of an hour. The sign-off run starts the wake runs, then the 32 offset runs, then the ramp
runs, and the sine run last, so the 24 minutes of the sine run are not overlapped with anything. The
budget is 45 minutes on 8 cores; the figure is over it and is listed in ``signoff/pending`` as ci_time.
