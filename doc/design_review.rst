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
     - ``tb/eye_mem_tb.sv``, case ``clear``; the trainer's bench does not exist yet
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
     - ``tools/phase_scan.py`` at tt, every data and monitor code; the lane at tt
   * - 7
     - Switched loads on a buffer scaled with its drive, so phases repeated or left holes at the slow and fast corners.
     - medium
     - The selector is a CML tap multiplexer and a replica ring stage biased from the DCO's current DAC, with switched loads sized for equal phase steps (R1).
     - ``tools/phase_scan.py`` at tt: 16 monitor and 8 data phases, monotonic, steps near 62.5 ps
   * - 8
     - A calibration that could not succeed never reached FAIL, and the trim sum wrapped.
     - medium
     - Result checks with their own FAIL codes, a saturating trim sum, and data trim as the stored offset code plus the shift.
     - the logic bench, which does not exist yet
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
     - the trainer's bench, which does not exist yet
   * - 13
     - Lock in 40 us closes only with a proportional step of at least two fine LSBs and counting windows that double at each bit.
     - low
     - Both are in the plan.
     - the model's lock-time row, which does not exist yet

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
     - ``tools/phase_scan.py`` at tt; the monitor demux at both end codes and every corner is not simulated yet
   * - R3
     - The extracted DCO is never simulated, so its rows can pass on the schematic.
     - medium
     - Not built yet. The DCO layout will get a configuration of kind analog with the DCO rows on its extracted netlist, and the lane and the characterisation will use that netlist.
     - pending: the DCO layout
   * - R4
     - The four-pixel tie rule can keep a boost code whose eye is 0.25 UI wide where 0.375 UI was available.
     - medium
     - The lower boost code wins only when the areas are exactly equal.
     - the trainer's bench, which does not exist yet
