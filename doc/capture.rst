Capture at the first rank
=========================

The logic's first rank takes all ten demux outputs on the rising edge of ``clk250``, the master divider's ``q``, after the clock tree that the flow will build (``spice/first_rank.spice``, where the kit's ``dfxtp_1`` flip-flops are clocked at ``clk_leaf``). Each demux changes both its outputs on the rising edge of its own ``rclk``, which follows its slicer's clock, so the outputs move with the data and monitor codes while ``clk_leaf`` stays where the divider puts it. The ``capture`` bench measures how far every output's changes stay from the capturing ``clk_leaf`` edge over every code, at each corner, and the headroom of the clock network's CML tails in the same run.

Setup is the time from an output's change to the next rising ``clk_leaf`` edge, and hold the time from the last rising ``clk_leaf`` edge to the change, both between 50% crossings. They are raw margins: the flip-flop's own setup and hold must fit inside them, which is why each must be at least 150 ps.

The bench
---------

``tools/capture_bench.py`` runs under signoff as the command bench ``capture`` of ``signoff/eyemap.toml``. It takes the corner from signoff's environment, works in its own run folder, and reads no other bench's output. Its deck holds the DCO (the merged extraction of the drawn layout), the lane's six phase selectors and their ``cml2cmos``, the five slicers, the monitor slicer with its ladder at level 8, the five demuxes, both dividers and the first rank, connected as in ``spice/rx_lane.spice``. The first rank's ``clk250`` is the master divider's ``q`` (``diva`` in the deck), and the kit's cells for it are written into the run folder, because signoff's netlist holds only the project's cells. Every run uses one thread and the lane's 40 ps step limit, except at ff, where the bench runs at 20 ps. At 40 ps the monitor slicer at ff took wrong decisions with ±150 mV at its input when its clock edge fell about 40 ps after e1's (monitor code 1), so its outputs skipped frames, and at 20 ps it took none. At tt the whole bench at 20 ps moved every setup and hold by 16 ps or less against 40 ps (``runs/capture/tt_20ps.txt``), and cost 429 CPU s against 256 s.

The DCO code is found in the run folder. A ``.dc`` sweep gives the DAC current of every code, and a 40 ns transient of the DCO alone at the start code gives its frequency. The selectors, the receivers and the stimulus slow the ring by 0.17 to 0.25% against the DCO alone, so the search aims the DCO alone at 500 MHz / 0.998. While a trial is more than 0.06% from that, the next code is the one whose current the last two trials put there (the first trial scales its current by the frequency ratio). After at most four trials the nearest code is kept. The start codes are the results of these runs, so the search normally ends at its first or second trial. The loaded ring in the capture run must then be within 0.2% of 500 MHz, the lane's window, or the bench fails.

The capture run steps the codes in 16 segments after 18 ns of settling. In segment k the monitor is at code k and both data selectors at code k modulo 8, so every monitor code is read once and every data code twice. The edge selectors and the divider's selector keep code 0, as in the lane. The three moving selectors share no path to the demuxes, and the ring's pull over their codes is below 0.02%. They do share the tap followers: a monitor code moves the d1 outputs by up to 16 ps at tt (the same data code read beside monitor codes 4 and 12).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - settling before the first segment
     - 18 ns
   * - segment
     - 9.6 ns, every change read from the code step
   * - part of a segment that must hold a rise and a fall of every output
     - its last 8.1 ns
   * - slicer input
     - 125 MHz square, ±150 mV differential through 600 ohm a leg, common mode vdd - 0.45 V
   * - step limit
     - 40 ps at tt and ss, 20 ps at ff

Every change of an output counts from the code step on, so the worst includes the code step's own transient, which a lane sees whenever the logic moves a code. A selector settles slowly after a step: at tt the d1 clock overshot its new phase by 25 ps 1.7 ns after a step and was still moving by a few picoseconds 5 ns after it. A change within about 1.5 ns of the step still comes from the former code, because an output follows its slicer's clock about 1.3 ns later. Two frames after that must hold a rising and a falling change of every output, because an output's rising and falling delays differ by 20 to 45 ps (e0q0 at tt), and a segment that read one direction alone would miss the other.

Slicer input
~~~~~~~~~~~~

The capture timing does not depend on the data, because each demux retimes its slicer's decision onto its ``rclk``. The data only has to make every output change in every frame, and has to stay away from every slicer's sampling edge so that no decision is late or lost. A square wave at a quarter of the slicer clock does both: every slicer decides 0, 0, 1, 1, so both outputs of every demux change on every ``rclk`` edge, and they alternate between rising and falling.

The square wave comes from a seventh phase selector on the ring, its ``cml2cmos`` and two ``div2`` cells, so it stays locked to the ring, and two inverter stages drive each leg through a resistive divider whose Thevenin resistance is 600 ohm. Its selector code is fixed for the whole run. It is chosen, from the crossing's measured place at code 0 (0.80, 0.94 and 0.68 ns after the d0 sampling edge at tt, ss and ff), to put the crossing between d1's sampling edge at code +3 and e1's, the widest gap that holds in every segment. A code that changed between segments would move the crossing past a sampling edge and leave an output without a change for a frame. The bench measures the nearest crossing to any slicer's sampling edge and fails below 60 ps.

Tail headroom and selector swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run saves ``vds`` and ``vdsat`` of every CML tail of the DCO and the six selectors, found by ``tools/clock_headroom.py`` by connectivity in signoff's netlist. ``tail_headroom_mv`` is the least ``vds - vdsat`` over the settled part of every segment. ``selector_swing_spread_pct`` is the largest spread of a selector's output swing over its codes, relative to its mean, over d0, d1 and the monitor. The edge and divider selectors hold one code in the lane, and the monitor passes every code of the same cell.

Figures
-------

Figures
~~~~~~~

RESULTS

CPU
~~~

CPU

Tests
-----

``tests/test_capture_bench.py`` checks the measurement on synthetic waveforms: a known setup and hold, a change just after the clock edge, the falling clock edges swapped in for the rising ones, unequal rising and falling delays in both orders, the worst over outputs and segments in both orders, the worst of a code's two segments, a change before the settled span, and a window with a missing change, a missing direction, a glitch or no clock edge, which must fail. It also checks the segment plan, the sampling instants and the stimulus code, and the code search's current steps.
