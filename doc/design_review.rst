Design review
=============

The plan was reviewed before design by reviewers who had no part in it. Each finding below was worked as a concrete failing case, and the plan was changed before any circuit was drawn. A second reading of the plan and the specification added the cases R1 to R4. The last column names the test or run that covers each one. A bench that does not exist yet is named as such and stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The ladder had no 0 mV level. A symmetric eye opened an even run, and its middle came out at +12 mV, which cost the slow-corner bathtub about 0.17 UI.
     - high
     - Levels are (k - 8) x 24 mV with level 8 at 0 mV, and port 3 returns the middle in half levels (2 start + count - 1). Level 0 has no mirror level, so port 2 counts it as closed, and a saturated eye has its middle at level 8.
     - ``tb/eye_mem_tb.sv``, cases ``symmetric`` and ``saturated`` (mid_half 16); ``bench/ladder_levels.spice`` (level 8 at 0 mV)
   * - 2
     - A tie between equal runs went to the lower phase, so a flat top picked its left end (-0.19 UI on the slow-corner eye).
     - high
     - Port 3 takes the centre of the longest contiguous span of phases within one level of the maximum, rounding toward phase 8.
     - ``tb/eye_mem_tb.sv``, cases ``flat_top`` and ``saturated``
   * - 3
     - The memory was never cleared between boost codes, so with max_age 0 the closed eye of code 0 masked every later code.
     - high
     - The memory has a ``clear`` input, and the trainer clears it before each scan.
     - ``tb/eye_mem_tb.sv``, case ``clear``; the logic bench (``tools/logic_bench.py``), cases ``long``, ``short`` and ``retrain_long_short_short``, which check each code's area against its own eye
   * - 4
     - Port 1 aged every set pixel of a word at each dwell, so a pixel aged 15 times within one scan and the middle landed at -84 mV.
     - medium
     - Port 1 writes with a one-hot level mask, so an age counts scans.
     - ``tb/eye_mem_tb.sv``, the ``aged`` cases with max_age 0, 1, 2, 8 and 15
   * - 5
     - Shorting the CTLE outputs in zero mode left 20 to 200 mV of data at the slicers while the transmitter sends, so the trim landed anywhere.
     - high
     - Series transmission gates at the CTLE input open in zero mode and both gates tie to vcm, so the trim also cancels the CTLE's own offset.
     - ``bench/ctle_zero.spice`` at tt, transmitter sending
   * - 6
     - One 250 MHz clock for all five demuxes left windows of only +-27 and +-54 ps over corners.
     - medium
     - Each demux retimes the master divider output with its own slicer clock (falling edge). The master divider is clocked through a fixed phase selector at the 315 degree tap, and the d1 demux takes the divider output half a 500 MHz cycle later (R2).
     - ``tools/demux_timing.py`` at tt, ss and ff, every data and monitor code (``runs/phases/demux_*.txt``); the lane at tt and ss
   * - 7
     - Switched loads on a buffer scaled with its drive, so phases repeated or left holes at the slow and fast corners.
     - medium
     - The selector is a CML tap multiplexer and a replica ring stage biased from the DCO's current DAC, with switched loads sized for equal phase steps (R1). Narrow load switches weaken the loads at ss, and a limiting pair in ``cml2cmos`` keeps its delay off the replica's swing.
     - ``tools/phase_scan.py`` at tt, ss and ff: 16 monitor and 8 data phases, monotonic, steps 51.6 to 75.3 ps
   * - 8
     - A calibration that could not succeed never reached FAIL, and the trim sum wrapped.
     - medium
     - Result checks with their own FAIL codes, a saturating trim sum, and data trim as the stored offset code plus the shift.
     - the logic bench, cases ``offset_beyond_trim`` (FAIL 5), ``dco_below_500mhz`` (FAIL 3), ``closed_eye`` and ``small_eye`` (FAIL 6 or 8), and ``retrain_long_short_short``
   * - 9
     - A signed 6-bit trim could not hold LSB <= 2 mV and range >= +-60 mV under a +-15% bias spread.
     - low
     - 7-bit signed trim with an LSB of 1 to 2 mV.
     - ``bench/slicer_offset.spice`` at tt, ss and ff (LSB 1.43 to 1.52 mV, range -91.6 to +90.3 mV at the worst corner)
   * - 10
     - The energy plan left out the logic, whose eye memory alone is 15 to 27 mW ungated.
     - medium
     - The eye memory, scan and trainer are clock-gated when the monitor is off, and the datasheet gives the logic's power from the flow.
     - the flow's power report, which does not exist yet
   * - 11
     - The CPU plan did not close (50 to 84 minutes of CI on 8 cores).
     - medium
     - DCO steps from a ``.dc`` sweep scaled by transient slopes, trim by bisection, characterisation within 2 CPU minutes, the layout fault caught by LVS.
     - CI time recorded in the README
   * - 12
     - On the short channel every boost code saturates the ladder, so the choice rests on a few pixels.
     - low
     - Superseded by R4: the lower boost code wins only on exactly equal areas, so the largest area is always kept.
     - the logic bench, cases ``short`` and ``retrain_long_short_short``
   * - 13
     - Lock in 40 us closes only with a proportional step of at least two fine LSBs and counting windows that double at each bit.
     - low
     - The CDR's proportional step is three fine LSBs (``PROPORTIONAL`` in ``rtl/cdr.sv``). The frequency search counts over windows of W, W, 2W, 2W, 4W, 4W, 8W and 16W ``clk_ref`` cycles, which double every second step rather than every step (L6).
     - the ``model`` bench's ``lock_time_us`` (row ``model_lock_time``); ``tb/freq_acq_tb.sv``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A single-pole stage delay is not linear in load. Replica loads of 1, 1.25, 1.5 and 1.75 stage loads give steps of about 36, 28 and 22 ps and a 165 ps gap to the next tap.
     - high
     - The replica's total load is about 0.2, 0.42, 0.67 and 1.0 of a ring stage load (phase atan(x) of 11.3, 22.8, 33.8 and 45 degrees), set in simulation.
     - ``tools/phase_scan.py`` at tt
   * - R2
     - One divider edge cannot be retimed safely by all five slicer clocks, because the CMOS divider's delay does not track the ring.
     - medium
     - The master divider is clocked through its own phase selector at a fixed tap, so its edge falls between the slicer clocks' falling edges, and the d1 demux takes the copy retimed half a cycle later (``div2`` output ``qh``).
     - ``tools/demux_timing.py`` at tt, ss and ff, the monitor demux at both end codes included (``runs/phases/demux_*.txt``)
   * - R3
     - The extracted DCO is never simulated, so its rows can pass on the schematic.
     - medium
     - Not built yet. The DCO layout will get a configuration of kind analog with the DCO rows on its extracted netlist, and the lane and the characterisation will use that netlist.
     - pending: the DCO layout
   * - R4
     - The four-pixel tie rule can keep a boost code whose eye is 0.25 UI wide where 0.375 UI was available.
     - medium
     - The lower boost code wins only when the areas are exactly equal.
     - the logic bench, cases ``long`` and ``short`` (area of each code read back); the planted fault ``tests/faults/logic_smaller_area.patch``

Review of the first lane
------------------------

The first transistor lane was read and run at tt after it closed, and a reading of the revised plan followed. These are the cases found, with the fix in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The d0 clock landed 283.5 ps from the bit centre that the bench aimed at, because the transmitter's first edges fell inside the DCO's settling and the clock run and the lane run took different time steps.
     - high
     - The transmitter idles at its common mode until 50 ns, and the clock run is the lane deck with the same idle, so both take the same steps up to the first transmitted edge. The lane bench prints ``d0_landing_error_ps`` and fails without figures beyond 31 ps.
     - the ``lane`` and ``lane_short`` benches (``d0_landing_error_ps``); ``tests/test_measure.py``
   * - L2
     - At the 40 ps step limit the DCO's period was 0.18% long at tt, and a swept code read 0.5% apart between decks at ff.
     - high
     - The lane, its clock run and the characterisation share the lane's step limit, so codes carry between them. The ``dco`` bench states range and steps at the converged limit of 10 ps.
     - ``runs/numerics/`` (tt, ss, ff, made by ``make dco_numerics``); the ``dco`` bench
   * - L3
     - The selectors loaded the ring taps differently with their codes and the monitor's enable, which pulled the DCO by up to 0.67%.
     - high
     - Every ring node drives one lvt source follower inside the dco cell, and the selectors hang on the followers, so the ring sees the same load whatever they choose. The monitor's selector runs on ``clk_en``, because switching its tails kicked the ring's bias. The eye scan also walks the monitor one code at a time, so a residual pull moves the DCO in steps that the CDR follows.
     - the ``dco`` bench's ``pull_max_pct`` (row ``dco_pull``); ``runs/phases/``; the ``model`` bench's lock and training rows
   * - L4
     - The DCO's top code reached 496.2 MHz at ss, and the drawn DCO will be slower.
     - high
     - The DCO was widened to reach 550 MHz at ss and 450 MHz at ff on the schematic at the converged limit.
     - the ``dco`` bench at tt, ss and ff (rows ``dco_range_low``, ``dco_range_high``)
   * - L5
     - ``make plots`` needed matplotlib, which nothing installed.
     - low
     - ``make plots`` depends on ``plot-deps``, which installs it.
     - ``make plots`` on a clean clone
   * - L6
     - Frequency acquisition with doubling windows decided its MSB on 20 counts and ended 0.25 to 0.31% off.
     - high
     - The fine search steps both ways and holds on an exact count, so a short early window can only hold the code, and the windows double every second step (W, W, 2W, 2W, 4W, 4W, 8W, 16W) up to one long enough for the fine step. It ends within two fine LSBs.
     - ``tb/freq_acq_tb.sv`` (targets 32 to 224, steps 0.04 to 0.1%, -300 to +300 ppm); the logic bench's ``target*`` cases; the ``model`` bench's lock cases
   * - L7
     - A converged step limit for every oscillating run would cost about 60 CPU minutes a lane bench.
     - high
     - Only the ``dco`` bench's short runs use the converged limit. Selector codes are measured in one stepped run of the DCO with its selectors.
     - ``runs/numerics/``; ``tools/clock_char.py``; CI's CPU minutes in the README
   * - L8
     - The bench put the edge clock half a UI from the eye's centre, 52 ps away from the median crossing that a bang-bang loop holds.
     - medium
     - The bench puts the edge clocks on the median crossing of the front run, taken over whole PRBS7 periods. The model reports its own edge phase against its median crossing.
     - ``tests/test_measure.py`` (``median_crossing``); the lane benches' ``edge_phase_error_ps``
   * - L9
     - The trainer's clock gate closed on the edge that gated the monitor off, so a second training could start from a stale result.
     - medium
     - The sequencer owns the monitor's enable, and the eye logic's gate stays open while the monitor is on or the trainer is busy.
     - the logic bench, case ``retrain_long_short_short``
   * - L10
     - Keeping every multiplexer pair biased costs about 5 mW.
     - low
     - The tap followers replace the biased pairs. The six selectors and their ``cml2cmos`` take 4.52 mW at tt, within 5 mW (``dco`` bench).
     - the ``energy`` row and the datasheet's split

Review of the trained lane at every corner
------------------------------------------

The landed lane was read at every corner, with its benches, logic and model, and a clean clone's ``.ci/run`` was run. Every case below has its fix, and each new check was shown once to fail on its own fault in a copy (``runs/checks/``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The logic took all ten demux outputs on one ``clk250`` edge, but each demux changed ``q0`` on the rising and ``q1`` on the falling edge of its own ``rclk``, so folded onto one 4 ns frame the windows free of any transition were about 200 ps wide, the lane deck left ``clk250`` open, and the model changed every word at an ideal edge. The capture bench on the former demux gave 41.5 ps of setup and 22.3 ps of hold at tt.
     - high
     - The demux holds ``q0`` in a latch until the rising ``rclk`` edge, so both outputs change together once per 4 ns. ``clk250`` is the master divider's ``qh``, and the logic's first rank (``spice/first_rank.spice``, the kit's ``dfxtp_1`` behind a clock-tree stand-in that inverts at its root) takes the ten outputs on its falling edge, in the half frame in which no output changes. The rising edge of the divider's ``q`` left 149 to 155 ps of hold at ss. The e1 demux takes ``qh`` as d1's does, because on ``q`` its bits came a ring period early against the CDR's order. The lane deck loads every demux output with the first rank and reads the bits at its outputs, ``rx_logic`` registers the ten outputs in one rank, and the model's demuxes change their words at the clock-to-q and tree delays that the characterisation measures.
     - the ``capture`` bench at tt, ss and ff (``capture_setup`` and ``capture_hold``, each at least 150 ps over every data and monitor code; ``doc/capture.rst``); the lane and lane_short benches reading the first rank; the model bench's capture count
   * - T2
     - The phase selector's multiplexer tail sat in triode (Vds 0.15 to 0.17 V against a Vdsat of 0.24 V at tt) below the followers' taps, so its swing followed the code (226 to 437 mV) and at ss, 1.71 V and -40 °C the phases stepped back 205 ps at every tap boundary.
     - high
     - Each tap reaches its multiplexer pair through a MIM capacitor, with the pair's gates held at 0.8 vdd, so the tail's headroom no longer depends on the followers' level. Two limiting stages after the replica fix the output swing, the replica's loads were retuned behind them, and the selectors' loads take ``vbp`` through an RC filter so that a code step does not pull the ring. The clock network draws 1.85 mW more at tt. The least headroom of any CML tail is 357 mV at tt, 67 mV at ss (the DCO's swing replica) and 559 mV at ff, and the swings spread by at most 3% over the codes.
     - the ``capture`` bench at tt, ss and ff (``tail_headroom`` at least 50 mV, ``selector_swing_spread`` at most 10%); the phase scans at tt, ss, ff and the four crossed corners (``runs/phases/``, ``runs/crossed/*_phases.txt``), monotonic with steps within 62.5 ± 20 ps; ``dco_pull`` at every corner
   * - T3
     - The model, lane and lane_short benches of a corner read one characterisation kept under ``build/cache`` by a hash of their inputs, which left out the kit and ngspice, so in a clean run the model bench ran no ngspice deck at any corner.
     - high
     - Nothing is kept between benches. Each of them runs ``tools/characterise.py`` in its own run folder, which takes about 3 CPU minutes a corner (``runs/cpu/characterise.txt``). The lane has no separate clock run: its bench transmitter is a PRBS7 generator clocked by the lane's own e0 clock (``bench/tx_prbs.spice``).
     - the model, lane and lane_short benches of ``.ci/run``, each with its own ``char`` folder; ``.ci/run``'s CPU minutes in the README
   * - T4
     - The lane ran the DCO schematic with its ``cw_*`` wire estimates, not the drawn DCO, because Magic's flat netlist of 680 transistors tripled the benches' cost.
     - high
     - ``make extracted`` merges each of the 241 parallel groups of Magic's extraction into one device with ``m`` (``tools/merge_parallel.py``), keeping all 1,217 capacitors and the junction areas. ``cells/dco.sch`` has no ``cw_*`` loads, and both configurations name the merged netlist with their ``extracted`` key, so the dco, model, lane and lane_short benches and the characterisation simulate the drawn DCO. The lane adds its own estimate of the tap routes to the selectors (``cw_tap0`` to ``cw_tap7``, 14 fF each).
     - the dco rows, ``dco_pull`` and every lane, model and agreement row at tt, ss and ff in ``.ci/run``; the datasheet's extracted wiring against the estimates
   * - T5
     - The RTL unit benches exited 0 on a failed case. With a wrong reset value in ``rtl/trim.sv`` the script printed "5 passed, 1 failed" and ``make test`` went on.
     - high
     - ``tests/misses`` is the one list of known misses, read by ``tools/misses.py``. Both unit bench scripts, ``tests/conftest.py`` and the logic bench fail on a failing case that the list does not name, print a listed one with its reason, and fail on a garbled list, a missing or miscounted summary, a case named twice, a compile error or a crash. Every testbench case prints its own ``PASS`` or ``FAIL`` line. ``make test`` prints the list first.
     - ``tests/faults/trim_reset_value.patch`` makes ``make rtl-test`` fail and ``make test`` stop (``runs/checks/rtl_unit_misses.txt``, and a pytest case that applies it to a copy)
   * - T6
     - The margin counted the slicer's noise alone, an assumed 3 ps of jitter and a 0.2 ps per-cycle DCO walk that no run measured, and no clock skew, and the agreement compared the front end with itself.
     - medium
     - Characterisation takes the input-referred noise of the transmitter's legs, termination, CTLE and slicer together from ``.noise`` at every boost code, the ring's period jitter from a seeded ``trrandom`` run with each stage's noise from ``.noise`` injected at the ring's own nodes (``tools/dco_jitter.py``), and each slicer clock's skew from the phase run. The model's ring walks by the measured jitter, and the margin adds the ring's walk over the loop's latency and the assumed 3 ps for the clock path after the ring, and offsets each data slicer by its skew. The model bench prints every term. The lane prints the model's voltage margin at the trained d0 instant beside the transistors' at the same instant.
     - the model bench at tt, ss and ff (``dco_jitter_ps``, ``noise_assumed_mv``, ``rj_assumed_ps``, ``clock_skew_ps`` beside each margin; the datasheet's margin table); ``runs/numerics/dco_jitter_step.txt``; ``d0_margin_error_pct`` of the lane; ``runs/checks/noise_output_referred.txt``, ``jitter_*.txt``, ``margin_skew_sign.txt``
   * - T7
     - No training moved the threshold, because every training ended at the middle level, and the trim ratio register was never written from the measured trim gain.
     - medium
     - The harness writes ``TRIM_RATIO`` from the characterised trim gain before START. Two logic bench cases train on an eye moved by +36 mV and -36 mV at the CTLE output, and their thresholds must land within half a ladder step and one trim step of the eye's centre. On the long channel's own eye (about 276 mV each way at d0's phase) training cannot move the middle level, because the eye is wider than the ladder's 180 mV, so these cases scale the pulses by 0.45.
     - ``runs/checks/logic_eye_offset.txt`` (threshold sign swapped, and half the step) and ``logic_trim_ratio.txt`` (ratio left at reset)
   * - T8
     - Cases that could not see their fault: the end-band cases started at band 8, the cdr bench passed one failure without checking which, the reset test sampled once in IDLE, and a missing lane decision or a ``max`` for a ``min`` in the margin passed every test.
     - medium
     - The ``band0`` and ``band15`` cases put the reference in band 0 and band 15, which the neighbouring band cannot reach. ``tb/cdr_tb.sv`` passes its ``swapped_sign`` case only when it fails as a swapped detector should. The reset test writes START and checks every output and every register at every cycle through training. A clock that stops or skips, an output that never moves and a missing demux decision are errors in the lane's bit count. The margin's worst over the data slicers has a known-answer test in both orders.
     - ``runs/checks/logic_end_band.txt``, ``cdr_swapped_case.txt``, ``reset_through_training.txt`` (the trainer's resets removed give 4 unknown outputs), ``bit_count_missing_decision.txt``, ``margin_worst_max.txt``
   * - T9
     - The characterisation loaded every ``cml2cmos`` with an ideal 30 fF where the lane's slicer and demux clock pins hang, and each slicer output with an ideal 8 fF.
     - medium
     - The phase run and the ``dco`` bench's pull run drive the lane's own slicer, demux and divider clock pins from each ``cml2cmos``, with the tap route estimates, and the slicer deck loads each slicer output with its demux on a real divider. The loads moved the monitor table 16 to 35 ps earlier against d0 at tt and the data table by -5 to +3 ps.
     - ``runs/phases/loads_tt.txt``, ``loads_ss.txt`` and ``loads_ff.txt`` (tables and pull before and after); the ``dco`` bench's pull run, which drives the same receivers (``dco_pull`` at tt, ss and ff)
   * - T10
     - Stale records: the logic bench's parameter set, superseded design notes, the monitor-enable pull quoted with three figures, and review rows 13 and L6.
     - low
     - ``tests/cases/model_tt/model.par`` is remade by its generator at the commit its README names. Superseded notes say so and name what replaced them, and rows 13 and L6 describe the CDR's three-LSB step and the search's windows. The monitor-enable pull was measured again and found to be 0.8% at tt: the monitor slicer's enable cut its bias branch, which moved the bias cell's shared gate line. The slicer now gates only its clock, and the ``dco`` bench's pull run gates the monitor in one segment (``pull_mon_en_pct``, 0.0017%, 0.0011% and 0.0048% at tt, ss and ff in the clean run of e22edac).
     - ``tests/cases/model_tt/README.md``; the ``dco`` bench at tt, ss and ff; the design note "Monitor slicer's enable pulled the DCO through the bias cell"
   * - T11
     - Characterisation measured fresh copies of the slicer cell, and copied d0's threshold to d1, e0 and e1, so an offset on one lane slicer never reached ``model.par``, and nothing showed the trim cancelling an offset on the transistors.
     - medium
     - Characterisation bisects the lane's own five slicer instances, taken from ``spice/rx_lane.spice`` with their loads, each on its own input, and fits each trim gain about the code that cancels its offset. The lane bench bisects each data and edge slicer's threshold at its trained code on its instance and prints it, and the row ``trim_residual`` (a row of the project's own) holds the worst within 2 trim LSBs at every corner. With 40 mV on d0 (a recorded patch on a copy), characterisation read 39.3 mV, training chose code -26, and the transistors' threshold was -0.59 mV (-0.38 LSB), with 0 errors in 140 bits at tt.
     - ``trim_residual`` at tt, ss and ff; ``runs/trim/d0_offset_40mv_tt.txt`` and ``lane_tt.txt``; ``runs/checks/trim_residual.txt``
