Design review of the plan
=========================

The plan was reviewed before any design work, by reading the specification, the locked limits and the plan,
and working concrete cases through it by hand. A second reading of the plan added one case on the
power-down sequence (entry P1). The first cut was then built, measured and reviewed again, which gave
findings 11 to 21 in the second table. No limit was eased for any finding. Each table keeps the finding
with the test or run that covers it; an entry marked *to come* names a part that is not built yet and is
listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ss_cold a plain pfet_01v8 pair with its gate at 0.100 V is in triode, and at 0.612 V the common
       source needs more than the 1.62 V supply.
     - high
     - pfet_01v8_lvt pair with its well at vdd, and NMOS bleed sinks beside the diode loads so that the
       diodes run at low overdrive.
     - ``make headroom`` (``tests/test_headroom.py``) at ss_cold, ss_hot and ff_hot; the rows
       offset_after_cal and ramp_codes at ss_cold, with slices on taps 1 and 63 in the offset bench.
       The bleed sinks have since gone (finding 11); the headroom check now also holds the tail to
       100 mV at ss_cold.
   * - 2
     - A search that keeps each bit on its own decision truncates, leaving up to a whole trim step
       (an offset of +0.9 step stays at +0.9 step).
     - high
     - A calibration cell in each trim bank, switched in only while cal is high, so the search rounds to
       within half a step (one whole unit since finding 16).
     - offset_after_cal at every corner; logic bench cases at +0.9 and -0.9 step (*to come*).
   * - 3
     - With a preamp gain of 4 to 6 the trim step spans 1.6 to 2.4 mV, which alone breaks the offset
       budget.
     - high
     - Gain held to 4 to 5 (ratio at most 1.25), step at most 1.7 mV at the lowest gain, range at least
       4 sigma at the highest. A 6-bit trim was rejected because the specification fixes 5 bits.
     - offset_after_cal and offset_before_cal; the trim step and gain printed by the offset bench at
       each corner (*to come*); inl_p99 (*to come*).
   * - 4
     - The plan's residual terms give a peak INL of 0.55 LSB at the 99th percentile of 500 draws,
       against 0.5 LSB.
     - high
     - A per-transition budget of 1.0 mV rms (rounding, trim weights, calibration against conversion,
       bias drift, noise), for about 0.41 LSB.
     - ``tests/test_measure.py`` (percentile of synthetic transitions of known spread); inl_p99 on the
       model at every corner (*to come*).
   * - 5
     - A 63-input ones-counter between a falling-edge register and the rising-edge code register has
       2.5 ns against about 5.5 ns at the slow corner.
     - high
     - The search reads dout on the falling edge, and conversion captures it on the rising edge
       straight from the NOR latches, with no logic before the register, into a ones-counter
       pipelined over two stages. Wake-up grows to 18 cycles.
     - wake_time at every corner; slack_slow and slack_fast, and the logic bench's latency checks
       (*to come*).
   * - 6
     - About 2,500 logic cells leak 15 uA or more at the fast corner and 125 C, which d_cosim never
       draws, so pd_current would pass in simulation and fail on silicon.
     - high
     - The logic sits behind an en-driven pfet_01v8_hvt header with output clamps. The wake bench loads
       the logic rail with a resistor standing for its leakage, so the header's off-current counts.
     - pd_current at ff_hot with the header in the netlist; the flow's leakage report (*to come*).
   * - 7
     - A PMOS mirror can only source the iref current, and an ideal bench source on an opened pin drives
       it to a junction clamp, while its 20 uA alone fills the power-down limit.
     - high
     - iref flows into an NMOS diode that is opened at power-down. The bench feeds it from a PMOS mirror
       with finite compliance, and pd_current counts the pin.
     - pd_current; the wake bench prints the iref pin's current and voltage at power-down
       (pd_iref_ua, pd_iref_v).
   * - 8
     - The crossing comparators couple vin into nearby taps; a 1.6 kohm string lags a mid tap by 50 to
       120 ps and makes third harmonic at 95 MHz that a one-point model misses.
     - high
     - String at most 0.5 kohm, so that a tap lags by at most 20 ps. The model fits feedthrough and
       input capacitance as functions of input level.
     - sine_tt at tt; model_match and sndr at every corner (*to come*).
   * - 9
     - Sixty-three tails put 5 to 8 pF on vbp; a 20 uA diode gives a 24 to 29 ns time constant, so the
       search would run on a drifting bias.
     - medium
     - The PMOS diode carries four times iref, and a boost slews vbp from the rail. The tail current
       must be within 0.5% of final 40 ns after en rises.
     - wake_time and offset_after_cal; a bias start-up bench at every corner (*to come*).
   * - 10
     - At 6 s of CPU per cycle the rows alone need about 360 CPU-minutes, and an extracted slice with
       separate trim units doubles every whole-converter run.
     - medium
     - KLU, saved nodes kept to what is measured, bench minutes set, one transient per offset run, and a
       CPU table kept with every change.
     - ``doc/cpu.rst``: seconds of CPU per clock cycle, each bench's time and CI's wall time.
   * - P1
     - With en low the header is off and the logic's flip-flops hold no state. A synchroniser inside the
       logic powers up at random, so when en rises the reset can be released before any flip-flop was
       reset, and the controller can start in its conversion state with random trims.
     - high
     - The reset synchroniser sits on the unswitched vdd in the clock driver, cleared while en is low.
       It releases the logic's reset and the output clamps on clock edges only after a detector sees
       vddl up, and that time counts in the wake-up.
     - The reset bench's row reset_after_rail (rail level when the reset is released); wake_time.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The preamp's delay at 95 MHz grew from tap 1 to tap 63 by 125 ps at tt and 956 ps at ss_cold,
       because each diode carried only the difference of the tail's and the bleed's currents.
     - high
     - Bleed sinks removed; res_high_po loads carry the branch, with the NMOS diodes beside them as a
       clamp. The input switch's NMOS became an 8 um lvt device, which took 36 ps of spread out of the
       switch.
     - The preamp bench's project row preamp_delay_spread (at most 30 ps) at every corner; sine_tt;
       convert and ramp_codes at every corner.
   * - 12
     - The latch stepped 8.6 mV a code, too coarse for a lower preamp gain.
     - high
     - Attempted three ways (doc/notes/trim.md); the step at vin is 1.15 to 3.7 mV over the corners.
       Open: the window needs a step that moves by at most 1.83 over the corners, and the preamp's
       gain spread alone takes 1.49 of it.
     - The slice bench's step_mv (``signoff/comparator.toml``); offset_after_cal at every corner;
       trim_step in ``signoff/pending``.
   * - 13
     - The offset and range budgets ignored the kit's mismatch coefficients.
     - high
     - Pair of 16 um2 a device (3.9 mV rms); range 15.5 s against 4 sigma in doc/notes/trim.md.
     - offset_before_cal printed by the offset bench; slice_offset_before_cal on the drawn slice.
   * - 14
     - A resistor-set gain spreads over the corners.
     - high
     - The feasibility run's resistor loads were kept, with their spread measured: 2.48 to 3.70 over
       levels and corners, a ratio of 1.49 (at most 1.7 allowed).
     - The preamp bench's gains at every corner and its project row preamp_gain (at least 2.4).
   * - 15
     - Taps swung 2.9 mV rms at mid-scale, vin's feedthrough through every comparator.
     - high
     - String of 162 ohm (47 strips a segment), 1.62 mW, chosen in one table with the coupling per slice
       (doc/notes/ladder.md).
     - The sine bench's project row tap_swing (at most 1.5 mV rms at tt); the tap_lag bench at every
       corner; active_power.
   * - 16
     - A half-unit calibration cell moved the threshold by a quarter step.
     - medium
     - One whole unit on dn switched by cal, a fixed unit on dn to centre t = 0, and always-out units on dp
       to balance the load.
     - The slice bench (calibration with the cell in); offset_after_cal; the logic bench's search cases
       (*to come*).
   * - 17
     - Decisions flipped back and forth near threshold in the offset bench.
     - high
     - The cause is numerical: with ``xtrtol = 7`` ngspice's truncation control lets a latch's decision
       within a few mV of threshold come out either way (doc/notes/integration.md). The offset bench
       runs with the full control and finds each threshold by a search that re-checks it. The ramp's
       missing code at tt was the same error in conversion; the ramp now runs each latch decision
       (0.25 ns before to 1.25 ns after each rising edge) at xtrtol=4 and the rest at 7, which still
       misses one code at ff_hot (pending).
     - offset_after_cal at every corner, which fails a slice whose decisions are not monotonic; the
       ramp segment runs at nine truncation settings (doc/notes/integration.md); ramp_codes at every
       corner and at 250 MS/s.
   * - 18
     - ``make test`` stopped with "No module named pytest" until requirements.txt was installed.
     - medium
     - The Makefile installs the Python requirements for ``make sim`` and ``make test``.
     - .ci/run on a clean clone.
   * - 19
     - active_mw lacks the logic's switching power, since d_cosim draws nothing.
     - medium
     - Said beside the figure in the README; the transistor stand-in on vddl comes with the flow.
     - active_power (*to come* with the stand-in).
   * - 20
     - CI's time left little margin (10.1 s a cycle, 64 minutes).
     - medium
     - The offset bench now finds each threshold by a bench-driven search (69 cycles against 116).
       Device bypass takes a quarter off the load time with the same trims and codes; looser
       tolerances were not taken, because they move the calibration's decisions (doc/cpu.rst). The
       offset and bias benches evaluate every device at each step, since bypass moved a threshold by
       0.13 mV and a settled tail current by 0.3%. The
       start-up faults came from the logic's 390-port d_cosim line, which overflowed ngspice's table of
       instance-line tokens; the logic now runs as two instances of at most 235 tokens
       (doc/notes/integration.md).
     - doc/cpu.rst with its option table and crash record; cpu_per_cycle and ci_time in
       ``signoff/pending``; every run of CI, where a fault fails its row.
   * - 21
     - The first five codes after calibration were off by up to 5.3 LSB, because vbn was still settling.
     - high
     - vbn is gone with the bleed sinks. The bias bench loads vbp with the 63 real preamps and holds the
       tail within 0.5% from 40 ns after en at every corner; its boost reaches vbp through a wider switch
       and its release can no longer pulse at wake-up. The wake bench converts a fast tone.
     - The bias bench's project rows bias_settle and bias_off at every corner; convert at every corner;
       sine_tt.

Review after the corners were closed
------------------------------------

The schematic converter met every transistor row at every corner but ramp_codes at ff_hot, and CI took
113 of its 120 minutes. A third review read the netlists, the RTL and the notes against the kit's
Liberty and Magic files, and found findings 22 to 29. Entries marked *model* or *drawn slice*
name the parts that come with the behavioural model or with the drawn slice in place, and stay listed
in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - CI took 113 minutes: the long converter runs on six jobs, the slice's configuration idle after
       24 minutes, and 20 minutes of the planted fault's wake run after the rows.
     - high
     - pd_current reads a short standby bench, which the planted circuit fault reruns alone; the wake
       bench stops 20 cycles after valid; the offset bench takes at most 40 cycles; the preamps draw
       less current.
     - CI's wall time and each bench's CPU and peak memory in doc/cpu.rst (CI a954916: 76 minutes,
       the planted fault 68 s); ci_time in ``signoff/pending`` against its budget.
   * - 23
     - The logic, clocked whole every cycle, did not fit the power that the analog left.
     - high
     - The calibration registers run on a clock gated off once conversion starts
       (sky130_fd_sc_hd__dlclkp), conversion captures dout on the rising edge, and 103 of the 431
       flip-flops toggle in conversion. The preamps' tails fell from 54.5 to 46 uA, so the analog takes
       14.3 mW at tt. A transistor stand-in on vddl draws the logic's 7.4 mW from a timed gate-level
       simulation of the routed strip, which is over its 1.2 mW budget (clock tree and the buffers of
       the strip's long nets), so active_power is open.
     - active_power with the stand-in (open, ``signoff/pending``); the power table by block in
       doc/notes/power.md, from wake runs with ammeters; flow/activity_power.sh for the logic's figure.
   * - 24
     - The drawn slice's 38 fF of wiring on each latch node costs trim step, range and power.
     - high
     - *drawn slice*: the trim bank drawn beside the latch nodes as one strapped block.
     - The slice bench's step at every corner; active_power on the extracted slice (*drawn slice*).
   * - 25
     - dout and the column lines were not estimated from a floorplan.
     - high
     - The logic is placed by the flow as a strip along the comparator column with its dout and trim
       pins at the slice's pitch; the SDC takes dout's input delays from the slice's decision times.
       The column loads follow the drawn pitch with the drawn slice (*drawn slice*).
     - flow_violations, slack_slow and slack_fast (doc/notes/flow.md); wake and sine with the revised
       column loads (*drawn slice*).
   * - 26
     - The new row order keeps eight jobs within memory only while the light runs outlast the long ones.
     - medium
     - The converter's configuration runs on six jobs, at most six whole-converter runs of 3.3 GB at
       once, and the slice's configuration takes the other two cores.
     - The Makefile's job counts; each bench's peak memory in doc/cpu.rst.
   * - 27
     - The fault phase could add 20 minutes.
     - medium
     - The planted circuit fault aims at the standby bench (30 ns); a model row's runs stay near two
       minutes (*model*).
     - CI's fault phase in doc/cpu.rst.
   * - 28
     - The ramp's missing code at ff_hot hinges on the integration window.
     - medium
     - *drawn slice*: a segment at full truncation control at every corner, and the cause mended in
       the circuit.
     - ramp_codes at every corner with the extracted slice in place (*drawn slice*).
   * - 29
     - The slice's own row runs at tt only.
     - medium
     - Kept at tt for CI's time; the converter's offset rows judge the other corners once the extracted
       slice is in place.
     - offset_after_cal at every corner with the extracted slice in place (*drawn slice*).
   * - D1
     - The offset row read as unmeasured where the drawn slice fails at ss_cold and ss_hot, and nothing
       kept en from rising with vdd.
     - high
     - Both stated in the README, ``signoff/pending`` and the slice notes.
     - Wording only, no run.
